module inv_x1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
