// Wake-up sequencer of the VCO. PU follows EN through a buffer, and FC rises with EN.
// Once EN has passed a two-stage synchroniser, a counter on REFCLK drops FC after FC_CYCLES
// and raises READY after READY_CYCLES, with HOLD high in between. EN low resets the flops
// asynchronously and gates REFCLK at the first gate, so nothing toggles in power-down.

module vco_seq #(
    parameter int unsigned FC_CYCLES    = 3,
    parameter int unsigned READY_CYCLES = 10
) (
    input  logic REFCLK,
    input  logic EN,
    output logic PU,
    output logic FC,
    output logic HOLD,
    output logic READY
);

    localparam int unsigned COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic clock_n;
    logic sync_first;
    logic sync_released;
    logic [COUNT_BITS-1:0] count;
    logic fc_done;
    logic ready_q;
    logic fc_next;
    logic hold_next;

    // PU driver
    // The buf_16 is instantiated because synthesis would turn PU = EN into a wire, and PU
    // drives about 1 pF of analog power-up switches.
    sky130_fd_sc_hd__buf_16 pu_driver (
        .A(EN),
        .X(PU)
    );

    // Clock gate
    // REFCLK goes to pin A, whose NMOS is next to Y, and EN to pin B, whose NMOS is at VGND.
    // With EN low the B NMOS is off and the B PMOS holds Y high, so REFCLK moves only its own
    // gates between two static nodes and no internal node toggles.
    sky130_fd_sc_hd__nand2_2 clock_gate (
        .A(REFCLK),
        .B(EN),
        .Y(clock_n)
    );

    // The flops take the rising edge of clock_n, the falling edge of REFCLK. EN rising while
    // REFCLK is high then gives clock_n only a falling edge, so enabling cannot make a runt
    // clock edge that would release the synchroniser early.

    // Synchroniser
    // The first stage samples EN itself, which is high whenever the flop is out of reset, so no
    // tie cell is needed.
    always_ff @(posedge clock_n or negedge EN) begin
        if (!EN) begin
            sync_first    <= 1'b0;
            sync_released <= 1'b0;
        end else begin
            sync_first    <= EN;
            sync_released <= sync_first;
        end
    end

    // Cycle counter
    always_ff @(posedge clock_n or negedge EN) begin
        if (!EN)
            count <= '0;
        else if (sync_released && !ready_q)
            count <= count + 1'b1;
    end

    // Output flags
    // The limits are compared with >= so that a counter that powered up beyond them still
    // ends in READY.
    always_ff @(posedge clock_n or negedge EN) begin
        if (!EN) begin
            fc_done <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            if (count >= COUNT_BITS'(FC_CYCLES - 1))
                fc_done <= 1'b1;
            if (count >= COUNT_BITS'(READY_CYCLES - 1))
                ready_q <= 1'b1;
        end
    end

    // ready_q clears FC as well, so a power-up state with fc_done low and ready_q high cannot
    // leave the fast-charge path on.
    assign fc_next = EN && !fc_done && !ready_q;

    // FC driver
    // FC must start the fast charge together with PU, and the gate above, rising through three
    // stacked PMOS, would take several ns into the 0.2 pF of FC routing at ss.
    sky130_fd_sc_hd__buf_4 fc_driver (
        .A(fc_next),
        .X(FC)
    );

    // HOLD driver
    // Both flags come from flops on the same edge, so HOLD rises as FC falls, without a gap.
    assign hold_next = fc_done && !ready_q;

    sky130_fd_sc_hd__buf_4 hold_driver (
        .A(hold_next),
        .X(HOLD)
    );

    // READY driver
    // A dfrtp_1 alone would need about 1.8 ns into the 0.2 pF of READY routing at tt.
    sky130_fd_sc_hd__buf_4 ready_driver (
        .A(ready_q),
        .X(READY)
    );

endmodule
