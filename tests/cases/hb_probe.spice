* hb_inv_1 with 100 fF more on A and 20 fF from B to Y; B reaches the
* drain of an NMOS that is held off
.subckt hb_probe A B Y VDD VSS
xinverter A Y VDD VSS hb_inv_1
cextra A VSS 100f
cside B Y 20f
xoff B VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends hb_probe
