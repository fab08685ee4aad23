module fill_2 ();
endmodule
