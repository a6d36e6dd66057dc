module tap ();
endmodule
