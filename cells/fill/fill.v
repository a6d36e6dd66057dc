module fill ();
endmodule
