.SUBCKT hb_booth_sel_1 X XL NEG SHIFT ZERO PP VDD VSS
* select inverters
MPS SHIFT_N SHIFT VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNS SHIFT_N SHIFT VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPG NEG_N NEG VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNG NEG_N NEG VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* M = SHIFT ? XL : X
MNX M SHIFT_N X VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPX M SHIFT X VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNL M SHIFT XL VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPL M SHIFT_N XL VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* SEL_N = NEG ? M : !M, the XNOR of M and NEG
MNP SEL_N NEG M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPP SEL_N NEG_N M VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNI SEL_N M NEG VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPI SEL_N M NEG_N VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* PP = !(ZERO | SEL_N)
MPZ PP_P ZERO VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MPO PP SEL_N PP_P VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNZ PP ZERO VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNO PP SEL_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
