.SUBCKT hb_tap VDD VSS
.ENDS
