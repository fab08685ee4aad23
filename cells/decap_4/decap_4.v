module decap_4 ();
endmodule
