module dly_inv2_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
