module tap_1 ();
endmodule
