module tie_hi (HI);
  output HI;

  assign HI = 1'b1;
endmodule
