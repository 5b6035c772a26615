.SUBCKT hb8_xor_xnor2_1_seven_routing A B Z ZN VDD VSS
* XOR node: PMOS pass pair, NMOS feedback from XNOR
MP1 XOR A B VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP2 XOR B A VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN5 XOR XNOR VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
* XNOR node: NMOS pass pair, PMOS feedback from XOR
MN3 XNOR A B VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MN4 XNOR B A VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP6 XNOR XOR VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* output inverters
MN7 Z XNOR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP7 Z XNOR VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MN8 ZN XOR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP8 ZN XOR VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
.ENDS
