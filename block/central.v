module central (
    input  TXEN,
    input  ISO,
    output TXOFF,
    input  [1:0] S,
    output [1:0] STATUS
);
    wire txen_high;
    wire txon;

    // TXOFF = !TXEN | ISO, so that ISO high turns the LVDS driver off
    lsup_x1 shift_txen (.A(TXEN), .Y(txen_high));
    isolo_x1 isolate_txen (.A(txen_high), .ISO(ISO), .Y(txon));
    inv_x1 drive_txoff (.A(txon), .Y(TXOFF));

    // status bits down to the core
    lsdn_x1 shift_status_0 (.A(S[0]), .Y(STATUS[0]));
    lsdn_x1 shift_status_1 (.A(S[1]), .Y(STATUS[1]));
endmodule
