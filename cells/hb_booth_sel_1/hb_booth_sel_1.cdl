.SUBCKT hb_booth_sel_1 X XL NEG SHIFT ZERO PP VDD VSS
* input inverters: every pin drives gates only
MPA X_N X VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNA X_N X VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MPB XL_N XL VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNB XL_N XL VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MPS SHIFT_N SHIFT VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNS SHIFT_N SHIFT VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPG NEG_N NEG VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNG NEG_N NEG VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPT NEG_T NEG_N VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNT NEG_T NEG_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* M_N = SHIFT ? XL_N : X_N
MNX M_N SHIFT_N X_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPX M_N SHIFT X_N VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNL M_N SHIFT XL_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPL M_N SHIFT_N XL_N VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* SEL_N = NEG ? !M_N : M_N, the XOR of M_N and NEG
MNP SEL_N NEG_N M_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPP SEL_N NEG_T M_N VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
MNI SEL_N M_N NEG_N VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPI SEL_N M_N NEG_T VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
* PP = !(ZERO | SEL_N)
MPZ PP_P ZERO VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MPO PP SEL_N PP_P VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNZ PP ZERO VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNO PP SEL_N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
