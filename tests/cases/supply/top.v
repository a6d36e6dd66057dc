module top (a, y_shifted, y_inverted);
    input a;
    output y_shifted, y_inverted;
    wire a_n;

    sg13g2_inv_1 core_inv (.A(a), .Y(a_n));
    lsup_x1 shifter (.A(a_n), .Y(y_shifted));
    inv_x1 periphery_inv (.A(a_n), .Y(y_inverted));
endmodule
