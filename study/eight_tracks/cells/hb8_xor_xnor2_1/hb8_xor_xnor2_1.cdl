.SUBCKT hb8_xor_xnor2_1 A B Z ZN VDD VSS
* input inverters: the pass network never loads a pin
MPA A_N A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNA A_N A VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MPB B_N B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNB B_N B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
* XOR node: PMOS pass pair, NMOS feedback from XNOR
MP1 XOR A_N B_N VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP2 XOR B_N A_N VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN5 XOR XNOR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* XNOR node: NMOS pass pair, PMOS feedback from XOR
MN3 XNOR A_N B_N VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MN4 XNOR B_N A_N VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP6 XNOR XOR VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* output inverters
MN7 Z XNOR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP7 Z XNOR VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MN8 ZN XOR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP8 ZN XOR VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
.ENDS
