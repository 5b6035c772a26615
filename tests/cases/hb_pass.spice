* A passes through a transmission gate that is always on onto M, which
* carries 20 fF (120 fF in hb_pass_heavy) and the input of hb_inv_1
.subckt hb_pass A Y VDD VSS
xn A VDD M VSS sg13_lv_nmos w=0.42u l=0.13u
xp A VSS M VDD sg13_lv_pmos w=0.68u l=0.13u
cm M VSS 20f
xinverter M Y VDD VSS hb_inv_1
.ends hb_pass

.subckt hb_pass_heavy A Y VDD VSS
xn A VDD M VSS sg13_lv_nmos w=0.42u l=0.13u
xp A VSS M VDD sg13_lv_pmos w=0.68u l=0.13u
cm M VSS 120f
xinverter M Y VDD VSS hb_inv_1
.ends hb_pass_heavy
