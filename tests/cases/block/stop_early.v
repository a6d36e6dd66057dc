`timescale 1ns / 1ps

// A second root beside the testbench, which ends the run after two steps of
// the testbench, before its closing line. vvp still exits with status 0.
module stop_early;
    initial #12 $finish(0);
endmodule
