// Reset testbench of vco_seq, for unknown outputs once EN is low
`timescale 1ps / 100fs

module vco_seq_reset_tb;

    localparam longint PERIOD_PS = 6400;

    // Reset is given this long to act after EN falls
    localparam longint SETTLE_PS = 1000;

    logic REFCLK = 1'b0;
    logic EN;
    wire  PU, FC, HOLD, READY;

    vco_seq dut (
        .REFCLK(REFCLK),
        .EN(EN),
        .PU(PU),
        .FC(FC),
        .HOLD(HOLD),
        .READY(READY)
    );

    always #(PERIOD_PS / 2) REFCLK = ~REFCLK;

    int samples = 0;
    int unknown = 0;
    int high_in_reset = 0;
    bit sampling = 1'b0;

    // Sampler
    // Unknown outputs are counted bit by bit with a reduction, because
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known.
    initial begin
        #0.5;
        forever begin
            if (sampling) begin
                samples++;
                unknown += ((^PU) === 1'bx) + ((^FC) === 1'bx) + ((^HOLD) === 1'bx)
                         + ((^READY) === 1'bx);
                if (EN === 1'b0)
                    high_in_reset += (PU === 1'b1) + (FC === 1'b1) + (HOLD === 1'b1)
                                   + (READY === 1'b1);
            end
            #100;
        end
    end

    task automatic hold_low(input longint duration_ps);
        EN = 1'b0;
        sampling = 1'b0;
        #(SETTLE_PS);
        sampling = 1'b1;
        #(duration_ps - SETTLE_PS);
    endtask

    // EN is set low by a nonblocking assignment at time zero, so it falls from x
    // after every process waits on its events, as at power-up.
    initial begin
        EN <= 1'b0;
        #(SETTLE_PS);
        sampling = 1'b1;
        #(200_000 - SETTLE_PS);

        // a whole wake-up, then EN low again
        EN = 1'b1;
        #150_333;
        hold_low(100_000);

        // EN low during the synchroniser and during the count
        EN = 1'b1;
        #9_777;
        hold_low(50_000);
        EN = 1'b1;
        #40_111;
        hold_low(50_000);

        $display("samples = %0d", samples);
        $display("high_in_reset = %0d", high_in_reset);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
