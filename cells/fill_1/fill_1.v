module fill_1 ();
endmodule
