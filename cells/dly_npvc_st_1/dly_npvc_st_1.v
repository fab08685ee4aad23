module dly_npvc_st_1 (A, VN, VP, X);
  input A;
  input VN;
  input VP;
  output X;

  buf (X, A);
endmodule
