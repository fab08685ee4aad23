module decap_8 ();
endmodule
