// The Booth encoder and selector functions, for mapping onto the kit's cells.
module booth_enc (input B2, B1, B0, output NEG, SHIFT, ZERO);
  assign NEG = B2;
  assign SHIFT = ~(B1 ^ B0);
  assign ZERO = ~(B2 ^ B1) & ~(B1 ^ B0);
endmodule

module booth_sel (input X, XL, NEG, SHIFT, ZERO, output PP);
  assign PP = ~ZERO & ((SHIFT ? XL : X) ^ NEG);
endmodule
