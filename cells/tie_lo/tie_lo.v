module tie_lo (LO);
  output LO;

  assign LO = 1'b0;
endmodule
