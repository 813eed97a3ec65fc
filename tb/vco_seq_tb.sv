// Self-checking testbench of vco_seq against its own timing model
`timescale 1ps / 100fs

module vco_seq_tb;

    localparam int FC_CYCLES    = 3;
    localparam int READY_CYCLES = 10;
    localparam int SYNC_STAGES  = 2;

    // REFCLK, 156.25 MHz
    // Its falling edges, where the flops capture, lie at whole multiples of PERIOD_PS.
    localparam longint PERIOD_PS = 6400;

    // EN rising this close before a falling edge may be caught at that edge or
    // at the next one (setup and recovery of the first stage, runt pulse from
    // the clock gate), so each event has a window of two edges there.
    localparam longint SYNC_WINDOW_PS = 500;

    // The kit's functional models have no delay, so outputs move in the same time
    // step as their cause. One ps covers the order of events within that step.
    localparam longint LAG_PS = 1;

    localparam int EPISODES_PER_SEED = 250;
    localparam int SEED_COUNT = 4;
    int seeds [SEED_COUNT] = '{11, 23, 57, 91};

    logic REFCLK = 1'b0;
    logic EN;
    wire  PU, FC, HOLD, READY;

    vco_seq #(
        .FC_CYCLES(FC_CYCLES),
        .READY_CYCLES(READY_CYCLES)
    ) dut (
        .REFCLK(REFCLK),
        .EN(EN),
        .PU(PU),
        .FC(FC),
        .HOLD(HOLD),
        .READY(READY)
    );

    always #(PERIOD_PS / 2) REFCLK = ~REFCLK;

    // Results
    int checks = 0;
    int failures = 0;
    int samples = 0;
    int episodes = 0;
    int episodes_ready = 0;
    int episodes_short = 0;
    int episodes_sync_window = 0;

    // Episode state
    longint en_rise_ps = -1;
    longint en_fall_ps = 0;
    longint fc_early_ps, fc_late_ps, ready_early_ps, ready_late_ps;
    longint fc_fall_ps, ready_rise_ps;
    int fc_falls, ready_rises, hold_rises, hold_falls;

    function automatic longint now_ps();
        return longint'($time);
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0d ps (EN rose at %0d ps): %s", now_ps(), en_rise_ps, what);
        end
    endtask

    // Reference model
    // For the episode that started at en_rise_ps, each event has a window of
    // falling edges. The first capture edge is the first one at or after EN's
    // rise at the earliest, and the first one after the sync window at the
    // latest. The event then comes SYNC_STAGES - 1 + cycles edges later.

    function automatic longint first_edge_from(input longint t);
        return ((t + PERIOD_PS - 1) / PERIOD_PS) * PERIOD_PS;
    endfunction

    function automatic longint first_edge_after(input longint t);
        return (t / PERIOD_PS + 1) * PERIOD_PS;
    endfunction

    function automatic longint event_ps(input longint capture_ps, input int cycles);
        return capture_ps + longint'(SYNC_STAGES - 1 + cycles) * PERIOD_PS;
    endfunction

    task automatic start_episode();
        longint early_capture, late_capture;
        en_rise_ps = now_ps();
        early_capture = first_edge_from(en_rise_ps);
        late_capture = first_edge_after(en_rise_ps + SYNC_WINDOW_PS);
        fc_early_ps = event_ps(early_capture, FC_CYCLES);
        fc_late_ps = event_ps(late_capture, FC_CYCLES);
        ready_early_ps = event_ps(early_capture, READY_CYCLES);
        ready_late_ps = event_ps(late_capture, READY_CYCLES);
        if (late_capture != early_capture)
            episodes_sync_window++;
        fc_fall_ps = -1;
        ready_rise_ps = -1;
        fc_falls = 0;
        ready_rises = 0;
        hold_rises = 0;
        hold_falls = 0;
        episodes++;
    endtask

    task automatic end_episode();
        longint t = now_ps();
        if (en_rise_ps < 0)
            return;
        check(fc_falls <= 1, "FC fell more than once");
        check(ready_rises <= 1, "READY rose more than once");
        check(hold_rises <= 1 && hold_falls <= 1, "HOLD toggled more than once each way");
        if (t > fc_late_ps + LAG_PS)
            check(fc_falls == 1, $sformatf("FC still high at EN's fall, bound %0d ps", fc_late_ps));
        if (t > ready_late_ps + LAG_PS) begin
            check(ready_rises == 1, $sformatf("READY still low at EN's fall, bound %0d ps",
                                              ready_late_ps));
            episodes_ready++;
        end
        if (t < fc_early_ps)
            episodes_short++;
        en_fall_ps = t;
    endtask

    always @(posedge EN) start_episode();
    always @(negedge EN) end_episode();

    // Output edges
    // Edges in one time step arrive in no set order, so a check that compares two
    // of them waits half a ps. Edges are counted at once, so that glitches show.
    always @(PU) begin
        longint t;
        t = now_ps();
        #0.5;
        check(t - en_rise_ps <= LAG_PS || t - en_fall_ps <= LAG_PS,
              "PU moved away from an EN edge");
    end

    always @(posedge FC) begin
        longint t;
        t = now_ps();
        #0.5;
        check(EN === 1'b1 && t - en_rise_ps <= LAG_PS, "FC rose away from EN's rise");
    end

    always @(negedge FC) begin
        if (EN === 1'b1) begin
            fc_falls++;
            fc_fall_ps = now_ps();
            check(fc_fall_ps >= fc_early_ps && fc_fall_ps <= fc_late_ps + LAG_PS,
                  $sformatf("FC fell outside %0d to %0d ps", fc_early_ps, fc_late_ps));
        end
    end

    always @(posedge READY) begin
        ready_rises++;
        ready_rise_ps = now_ps();
        check(EN === 1'b1, "READY rose with EN low");
        check(ready_rise_ps >= ready_early_ps, $sformatf("READY rose before its bound %0d ps",
                                                         ready_early_ps));
        check(ready_rise_ps <= ready_late_ps + LAG_PS,
              $sformatf("READY rose after its bound %0d ps", ready_late_ps));
    end

    always @(negedge READY) begin
        check(EN !== 1'b1, "READY fell with EN high");
    end

    always @(posedge HOLD) begin
        hold_rises++;
        check(EN === 1'b1, "HOLD rose with EN low");
    end

    always @(posedge HOLD) begin
        longint t;
        t = now_ps();
        #0.5;
        check(fc_fall_ps >= 0 && t - fc_fall_ps <= LAG_PS, "HOLD rose away from FC's fall");
    end

    always @(negedge HOLD) begin
        if (EN === 1'b1)
            hold_falls++;
    end

    always @(negedge HOLD) begin
        longint t;
        t = now_ps();
        if (EN === 1'b1) begin
            #0.5;
            check(ready_rise_ps >= 0 && t - ready_rise_ps <= LAG_PS,
                  "HOLD fell away from READY's rise");
        end
    end

    // Sampled states
    // Samples fall half a ps off the whole-ps grid of the stimulus, so each one
    // sees settled outputs. Unknowns are found by a reduction, because Icarus 13
    // gives $isunknown of a concatenation as 1 even when every bit is known.
    task automatic sample();
        longint t = now_ps();
        samples++;
        check((^{PU, FC, HOLD, READY}) !== 1'bx,
              $sformatf("output unknown (PU FC HOLD READY = %b%b%b%b)", PU, FC, HOLD, READY));
        if (EN !== 1'b1) begin
            check({PU, FC, HOLD, READY} === 4'b0000, "output high with EN low");
            return;
        end
        check(PU === 1'b1, "PU low with EN high");
        check(!(FC === 1'b1 && HOLD === 1'b1), "FC and HOLD both high");
        check(!(READY === 1'b1 && (FC === 1'b1 || HOLD === 1'b1)), "READY with FC or HOLD");
        check(HOLD === (FC === 1'b0 && READY === 1'b0), "HOLD is not exactly between FC and READY");
        if (t < fc_early_ps)
            check(FC === 1'b1, "FC low before its window");
        if (t > fc_late_ps + LAG_PS)
            check(FC === 1'b0, "FC high after its window");
        if (t < ready_early_ps)
            check(READY === 1'b0, "READY high before its window");
        if (t > ready_late_ps + LAG_PS)
            check(READY === 1'b1, "READY low after its window");
    endtask

    initial begin
        #1000.5;
        forever begin
            sample();
            #100;
        end
    end

    // Stimulus
    // EN edges land on random whole ps, asynchronous to REFCLK. Some are placed
    // at set offsets around falling edges to reach the sync window and its borders.
    integer seed;
    int started;

    function automatic longint pick(input longint low, input longint high);
        return low + longint'($unsigned($random(seed))) % (high - low + 1);
    endfunction

    // EN's rise before a falling edge, in ps (3200 is on the rising edge)
    longint edge_offsets [11] = '{0, 1, 2, 250, SYNC_WINDOW_PS - 1, SYNC_WINDOW_PS,
                                  SYNC_WINDOW_PS + 1, 1000, 3199, 3200, 3201};

    task automatic wait_until(input longint t);
        if (t > now_ps())
            #(t - now_ps());
    endtask

    task automatic low_phase();
        longint t;
        case (pick(0, 3))
            0: t = now_ps() + pick(1, 50);
            1: t = now_ps() + pick(1, 40_000);
            default: begin
                t = first_edge_after(now_ps() + 100) - edge_offsets[pick(0, $size(edge_offsets) - 1)];
                if (t <= now_ps())
                    t += PERIOD_PS;
            end
        endcase
        wait_until(t);
    endtask

    task automatic high_phase();
        longint t;
        case (pick(0, 9))
            0:       t = now_ps() + pick(1, PERIOD_PS);                  // glitch
            1, 2:    t = now_ps() + pick(PERIOD_PS, fc_late_ps - now_ps()); // shorter than FC
            3:       t = fc_early_ps + pick(-2, 2);                      // at FC's fall
            4, 5:    t = pick(fc_late_ps, ready_early_ps);                // during the count
            6:       t = ready_early_ps + pick(-2, 2);                    // at READY's rise
            7:       t = pick(ready_early_ps - PERIOD_PS, ready_late_ps + PERIOD_PS);
            default: t = now_ps() + pick(100_000, 1_000_000);            // long enable
        endcase
        if (t <= now_ps())
            t = now_ps() + 1;
        wait_until(t);
    endtask

    // EN is set low by a nonblocking assignment, which lands after every process
    // waits on its events, so the flops see EN fall from x and reset.
    initial begin
        EN <= 1'b0;
        #20_000;
        foreach (seeds[s]) begin
            seed = seeds[s];
            repeat (EPISODES_PER_SEED) begin
                low_phase();
                started = episodes + 1;
                EN = 1'b1;
                wait (episodes == started);
                high_phase();
                EN = 1'b0;
            end
        end
        #20_000;
        $display("seeds = %0d", SEED_COUNT);
        $display("episodes = %0d", episodes);
        $display("episodes_short = %0d", episodes_short);
        $display("episodes_ready = %0d", episodes_ready);
        $display("episodes_sync_window = %0d", episodes_sync_window);
        $display("samples = %0d", samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
