.SUBCKT hb_fill_1 VDD VSS
.ENDS
