.SUBCKT hb8_tap VDD VSS
.ENDS
