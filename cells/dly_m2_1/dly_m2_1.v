module dly_m2_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
