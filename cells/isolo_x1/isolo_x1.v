`timescale 1ns / 1ps
`celldefine
module isolo_x1 (A, ISO, Y);
    input A;
    input ISO;
    output Y;

    assign Y = A & ~ISO;
endmodule
`endcelldefine
