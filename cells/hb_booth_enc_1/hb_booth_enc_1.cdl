.SUBCKT hb_booth_enc_1 B2 B1 B0 NEG SHIFT ZERO VDD VSS
* input inverters: every pin drives gates only
MPB2 B2_N B2 VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNB2 B2_N B2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPB0 B0_N B0 VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNB0 B0_N B0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPB1 B1_N B1 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNB1 B1_N B1 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MPT B1_T B1_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNT B1_T B1_N VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
* SHIFT_N = B0 ? B1_N : B1_T, the XOR of B1 and B0
MNS1 SHIFT_N B0_N B1_T VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPS1 SHIFT_N B0 B1_T VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNS2 SHIFT_N B0 B1_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPS2 SHIFT_N B0_N B1_N VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* U_N = B2 ? B1_N : B1_T, the XOR of B2 and B1
MNU1 U_N B2_N B1_T VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPU1 U_N B2 B1_T VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNU2 U_N B2 B1_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPU2 U_N B2_N B1_N VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* outputs
MPN NEG B2_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNN NEG B2_N VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MPH SHIFT SHIFT_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNH SHIFT SHIFT_N VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MPZ1 ZERO_P SHIFT_N VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MPZ2 ZERO U_N ZERO_P VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNZ1 ZERO SHIFT_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNZ2 ZERO U_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
