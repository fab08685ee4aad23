module dly_cs_1 (A, VN, X);
  input A;
  input VN;
  output X;

  buf (X, A);
endmodule
