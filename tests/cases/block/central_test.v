`timescale 1ns / 1ps

module central_test;
    reg txen;
    reg iso;
    reg [1:0] s;
    wire txoff;
    wire [1:0] status;
    integer step;
    integer checks = 0;
    integer failed = 0;

    central block (.TXEN(txen), .ISO(iso), .TXOFF(txoff), .S(s), .STATUS(status));

    // every input combination
    // Each step waits 5 ns, several times the slowest specify path of the
    // block, before its checks. The checks compare with !== so that an
    // output left at X or Z fails.
    initial begin
        for (step = 0; step < 16; step = step + 1) begin
            {txen, iso, s} = step;
            #5;

            checks = checks + 1;
            if (txoff !== (!txen | iso)) begin
                failed = failed + 1;
                $display("FAIL TXEN=%b ISO=%b S=%b: TXOFF is %b, expected %b",
                    txen, iso, s, txoff, !txen | iso);
            end

            checks = checks + 1;
            if (status !== s) begin
                failed = failed + 1;
                $display("FAIL TXEN=%b ISO=%b S=%b: STATUS is %b, expected %b",
                    txen, iso, s, status, s);
            end
        end

        // $finish(0) keeps vvp from printing a line of its own after the
        // closing line, which must end the log.
        $display("%0d checks, %0d failed", checks, failed);
        $finish(0);
    end
endmodule
