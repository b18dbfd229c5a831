// Self-checking test of the manual start, tracking loop, lock flags and registers of ilcm_ctrl.
`timescale 1ns / 1ps

module tb_sequence;

    localparam logic [3:0] ADDR_CONTROL       = 4'h0;
    localparam logic [3:0] ADDR_RATIO         = 4'h1;
    localparam logic [3:0] ADDR_COARSE_PRESET = 4'h2;
    localparam logic [3:0] ADDR_FINE_PRESET   = 4'h3;
    localparam logic [3:0] ADDR_STATUS        = 4'h4;
    localparam logic [3:0] ADDR_FINE          = 4'h5;
    localparam logic [3:0] ADDR_COARSE        = 4'h6;

    localparam logic [15:0] ENABLE = 16'h0001;
    localparam logic [15:0] START  = 16'h0002;
    localparam logic [15:0] MANUAL = 16'h0004;
    localparam logic [15:0] FREEZE = 16'h0008;
    localparam logic [15:0] GEAR5  = 16'h0050;
    localparam logic [15:0] RUN    = ENABLE | MANUAL | GEAR5;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        early   = 1'b0;
    logic        sel     = 1'b0;
    logic        write   = 1'b0;
    logic [3:0]  addr    = 4'h0;
    logic [15:0] wdata   = 16'h0000;
    logic [15:0] rdata;
    logic [5:0]  coarse;
    logic [9:0]  fine;
    logic [4:0]  ratio;
    logic        inj_en;
    logic        div_sync;
    logic        lock;
    logic        lol;
    logic        cal_fail;

    always #2 clk_ref = !clk_ref;

    ilcm_ctrl dut (
        .clk_ref, .rst_n, .div_clk (1'b0), .early, .sel, .write, .addr, .wdata, .rdata,
        .coarse, .fine, .ratio, .inj_en, .div_sync, .lock, .lol, .cal_fail
    );

    // BOOKKEEPING
    // Every step of the test waits for a falling edge, so edge counts one rising edge per call
    // and the outputs read after it are those of that rising edge.
    `include "testbench_tasks.svh"

    // STEP SIZE AND CONSTANTS
    // The fine code may jump only when a start loads the preset or a sweep returns to its start.
    logic       loading;
    logic [9:0] fine_before;
    logic       step_watch = 1'b0;

    always @(posedge clk_ref or negedge rst_n)
        loading <= dut.manual_start || !rst_n
                   || (dut.advance && (dut.sweep_reversal || (dut.sweep_end && !dut.swept)));

    always @(negedge clk_ref) begin
        if (step_watch && !loading) begin
            checks++;
            if ((fine > fine_before ? fine - fine_before : fine_before - fine) > 10'd1) begin
                failures++;
                $display("FAIL fine step larger than one LSB: %0d to %0d", fine_before, fine);
            end
        end
        if (step_watch) begin
            checks++;
            if (cal_fail !== 1'b0 || ^{rdata, coarse, fine, ratio, inj_en, div_sync, lock, lol} === 1'bx) begin
                failures++;
                $display("FAIL outputs unknown or cal_fail asserted in manual mode");
            end
        end
        fine_before = fine;
    end

    // Starts the manual sequence and returns the edge on which inj_en rose.
    task automatic manual_start(input int fine_preset, input int coarse_preset,
                                input logic [15:0] control, output int inj_edge);
        bus_write(ADDR_FINE_PRESET, 16'(fine_preset));
        bus_write(ADDR_COARSE_PRESET, 16'(coarse_preset));
        bus_write(ADDR_CONTROL, control | START);
        check(inj_en === 1'b0, "start: inj_en low on the write edge");
        tick();
        inj_edge = edge_number;
        check(inj_en === 1'b1, "start: inj_en high one edge after the write");
        check(fine === 10'(fine_preset), "start: fine loaded from its preset");
        check(coarse === 6'(coarse_preset), "start: coarse loaded from its preset");
    endtask

    // Runs to the rising edge offset cycles after the inj_en edge.
    task automatic run_to(input int inj_edge, input int offset);
        if (inj_edge + offset > edge_number) tick(inj_edge + offset - edge_number);
    endtask

    // Alternating decisions from the first tracking step to step last, so decisions run 1, 0, 1 ...
    task automatic alternate(input int inj_edge, input int last);
        for (int update = 0; update <= last; update++) begin
            run_to(inj_edge, 11 + update);
            early = update[0];
        end
    endtask

    int         inj_edge;
    int         baseline;
    logic [15:0] value;
    int         expected;
    int         rail_presets [4] = '{7, 8, 1015, 1016};

    // A manual start from reset with early high until tracking, then alternating decisions to step last.
    task automatic alternating_start(input int fine_preset, input int coarse_preset, input int last);
        apply_reset();
        early = 1'b1;
        manual_start(fine_preset, coarse_preset, RUN, inj_edge);
        run_to(inj_edge, 10);
        alternate(inj_edge, last);
    endtask

    initial begin
        apply_reset();
        step_watch = 1'b1;

        // START, DIV_SYNC AND HOLD
        // Early is low during the hold, so a step taken one edge too soon would show as a fall.
        baseline = failures;
        early  = 1'b0;
        manual_start(300, 40, RUN, inj_edge);
        for (int offset = 1; offset <= 11; offset++) begin
            run_to(inj_edge, offset);
            check(div_sync === (offset == 8), "div_sync pulse",
                  $sformatf("offset %0d div_sync %b", offset, div_sync));
            check(inj_en === 1'b1, "inj_en held");
            check(fine === 10'd300, "fine held until three edges after div_sync falls",
                  $sformatf("offset %0d fine %0d", offset, fine));
            if (offset == 10) early = 1'b1;
        end
        report("start: inj_en one edge after the write, div_sync 8 edges later for one cycle, fine held", baseline);

        // SWEEP WITH EARLY HELD HIGH
        // With no sign reversal the sweep takes 40 steps. Its 40th edge pulses div_sync and returns the code to
        // 300, the code holds through SYNC and HOLD, and a second sweep runs from 300. That one ends 43 cycles
        // later and keeps its code.
        baseline = failures;
        for (int update = 1; update <= 39; update++) begin
            run_to(inj_edge, 11 + update);
            check(fine === 10'(300 + update) && dut.gear === 3'd0 && div_sync === 1'b0,
                  "sweep steps one LSB a cycle at gear 0", $sformatf("update %0d fine %0d", update, fine));
        end
        run_to(inj_edge, 11 + 40);
        check(div_sync === 1'b1 && fine === 10'd300, "sweep without a reversal returns to its start and retreats",
              $sformatf("div_sync %b fine %0d", div_sync, fine));
        for (int update = 41; update <= 43; update++) begin
            run_to(inj_edge, 11 + update);
            check(div_sync === 1'b0 && fine === 10'd300, "code held through the resynchronisation",
                  $sformatf("update %0d fine %0d", update, fine));
        end
        run_to(inj_edge, 11 + 44);
        check(fine === 10'd301 && dut.sweeping === 1'b1, "a second sweep starts after the hold",
              $sformatf("fine %0d", fine));
        run_to(inj_edge, 11 + 83);
        check(div_sync === 1'b1 && fine === 10'd340, "a second sweep without a reversal keeps its code",
              $sformatf("div_sync %b fine %0d", div_sync, fine));
        bus_read(ADDR_STATUS, value);
        check(value[10:8] === 3'd0 && value[3] === 1'b1 && value[1:0] === 2'b00,
              "status shows gear 0, inj_en, no lock and no lol", $sformatf("status %h", value));
        run_to(inj_edge, 11 + 400);
        check(lol === 1'b0 && lock === 1'b0, "no lol from one sign before lock, 400 cycles");
        report("sweep: 40 steps, then a retreat to its start, and the sweep after it keeps its code", baseline);

        // RETREAT BEFORE LOCK
        // Alternating decisions settle at gear 5 on step 42, and early is held high from decision 61. The
        // 40th equal decision is step 100, which pulses div_sync and starts a sweep from the code reached.
        baseline = failures;
        alternating_start(300, 40, 59);
        early = 1'b1;
        run_to(inj_edge, 11 + 99);
        check(div_sync === 1'b0 && dut.gear === 3'd5, "no retreat before 40 equal decisions");
        run_to(inj_edge, 11 + 100);
        check(div_sync === 1'b1 && dut.gear === 3'd0 && dut.sweeping === 1'b1, "retreat on the 40th equal decision",
              $sformatf("div_sync %b gear %0d", div_sync, dut.gear));
        check(dut.accumulator === {10'd301, 5'd24}, "1/32 LSB steps at gear 5 kept through the retreat",
              $sformatf("accumulator %h", dut.accumulator));
        for (int update = 101; update <= 103; update++) begin
            run_to(inj_edge, 11 + update);
            check(div_sync === 1'b0 && fine === 10'd301, "code held through the resynchronisation",
                  $sformatf("update %0d fine %0d", update, fine));
        end
        run_to(inj_edge, 11 + 104);
        check(fine === 10'd302 && dut.gear === 3'd0, "a sweep steps again after the hold",
              $sformatf("fine %0d gear %0d", fine, dut.gear));
        check(lol === 1'b0 && lock === 1'b0 && inj_en === 1'b1, "a retreat raises no lol");
        report("retreat: 40 equal decisions at gear 5 before lock resynchronise and start a sweep, never lol",
               baseline);

        // ALTERNATING DECISIONS, SHORT GEAR 0 AND LOCK
        // After the edge of step u, early sets decision u + 2, so decisions run 1, 0, 1 ... The sweep ends on
        // the reversal at step 2, gear 0 then lasts 16 steps, and each gear after it 6.
        baseline = failures;
        apply_reset();
        early = 1'b1;
        manual_start(500, 20, RUN, inj_edge);
        run_to(inj_edge, 10);
        for (int update = 0; update <= 105; update++) begin
            run_to(inj_edge, 11 + update);
            expected = update < 18 ? 0 : update < 42 ? (update - 18) / 6 + 1 : 5;
            check(dut.gear === 3'(expected), "gear 0 for exactly 16 steps after the sweep's reversal",
                  $sformatf("after step %0d gear %0d expected %0d", update, dut.gear, expected));
            check(fine === 10'd500 || fine === 10'd501, "fine stays at its preset", $sformatf("fine %0d", fine));
            check(lock === 1'b0, "no lock before 64 cycles at gear 5");
            early = update[0];
        end
        run_to(inj_edge, 11 + 106);
        check(lock === 1'b1, "lock on the 64th cycle at gear 5");
        check(lol === 1'b0, "no lol in lock");
        bus_read(ADDR_STATUS, value);
        check(value[0] === 1'b1 && value[1] === 1'b0, "status shows lock", $sformatf("status %h", value));
        report("lock: a sweep of 2 steps and gear 0 for 16 with alternating early, lock after 64 cycles at gear 5",
               baseline);

        // REFUSED RATIO WHILE LOCKED
        baseline = failures;
        early = !early;
        bus_write(ADDR_RATIO, 16'd19);
        early = !early;
        check(lock === 1'b1 && inj_en === 1'b1 && ratio === 5'd16, "refused ratio leaves lock, inj_en and ratio");
        bus_read(ADDR_STATUS, value);
        check(value[4] === 1'b1, "refused ratio sets the error bit", $sformatf("status %h", value));
        early = !early;
        report("ratio: a refused write in lock changes nothing but the error bit", baseline);

        // ACCEPTED RATIO WHILE LOCKED
        // The write edge drops inj_en and lock, and the next edge restarts with the new ratio.
        baseline = failures;
        bus_write(ADDR_RATIO, 16'd14);
        check(inj_en === 1'b0 && lock === 1'b0, "ratio write drops inj_en and lock on its edge");
        check(ratio === 5'd16, "old ratio kept until the restart");
        tick();
        inj_edge = edge_number;
        check(inj_en === 1'b1 && ratio === 5'd14, "restart with the new ratio one edge later");
        check(fine === 10'd500 && coarse === 6'd20, "restart loads the presets");
        run_to(inj_edge, 7);
        check(div_sync === 1'b0, "no div_sync before 8 edges");
        run_to(inj_edge, 8);
        check(div_sync === 1'b1, "div_sync 8 edges after the restart");
        bus_read(ADDR_STATUS, value);
        check(value[4] === 1'b0, "accepted ratio clears the error bit", $sformatf("status %h", value));
        report("ratio: an accepted write while enabled drops inj_en and lock and restarts the sequence", baseline);

        // RATIO RANGE
        baseline = failures;
        apply_reset();
        for (int candidate = 0; candidate < 32; candidate++) begin
            bus_write(ADDR_RATIO, 16'(candidate));
            bus_read(ADDR_RATIO, value);
            expected = candidate >= 12 && candidate <= 18 ? candidate : value;
            check(value === 16'(expected), "ratio register takes 12 to 18 only",
                  $sformatf("wrote %0d read %0d", candidate, value));
            bus_read(ADDR_STATUS, value);
            check(value[4] === !(candidate >= 12 && candidate <= 18), "ratio error bit",
                  $sformatf("wrote %0d status %h", candidate, value));
        end
        bus_write(ADDR_RATIO, 16'd13);
        bus_write(ADDR_RATIO, 16'h0030);
        bus_read(ADDR_RATIO, value);
        check(value === 16'd13, "upper bits make a ratio write invalid", $sformatf("read %0d", value));
        check(ratio === 5'd16, "ratio output waits for a start");
        report("ratio: writes outside 12 to 18 refused with the error bit, output applied at start", baseline);

        // SATURATION AT THE TOP
        baseline = failures;
        apply_reset();
        early = 1'b1;
        manual_start(1020, 0, RUN, inj_edge);
        for (int update = 1; update <= 39; update++) begin
            run_to(inj_edge, 11 + update);
            expected = update < 3 ? 1020 + update : 1023;
            check(fine === 10'(expected), "fine saturates at 1023", $sformatf("step %0d fine %0d", update, fine));
            check(lol === 1'b0, "no lol during the sweep");
        end
        check(dut.accumulator === 15'h7fff, "accumulator saturates at its top");
        run_to(inj_edge, 11 + 40);
        check(lol === 1'b1 && div_sync === 1'b1 && fine === 10'd1020, "lol when the sweep ends at the rail",
              $sformatf("lol %b fine %0d", lol, fine));
        report("saturation: fine stops at 1023 with early held high, lol at the sweep's end", baseline);

        // SATURATION AT THE BOTTOM AND RAIL LOSS OF LOCK
        baseline = failures;
        apply_reset();
        early = 1'b0;
        manual_start(3, 63, RUN, inj_edge);
        for (int update = 1; update <= 39; update++) begin
            run_to(inj_edge, 11 + update);
            expected = update < 3 ? 3 - update : 0;
            check(fine === 10'(expected), "fine saturates at 0", $sformatf("step %0d fine %0d", update, fine));
            check(lol === 1'b0, "no lol during the sweep");
        end
        check(dut.accumulator === 15'h0000, "accumulator saturates at 0");
        run_to(inj_edge, 11 + 40);
        check(lol === 1'b1, "lol when the sweep ends at the rail");
        run_to(inj_edge, 11 + 200);
        check(lol === 1'b1 && lock === 1'b0, "lol latched");
        report("saturation: fine stops at 0, lol when the sweep ends near the rail", baseline);

        // RAIL MARGIN
        // Alternating decisions keep the code at its preset, so the margin is seen on both sides.
        baseline = failures;
        foreach (rail_presets[index]) begin
            alternating_start(rail_presets[index], 32, 51);
            check(fine === 10'(rail_presets[index]), "code held at the preset", $sformatf("fine %0d", fine));
            check(lol === (rail_presets[index] == 7 || rail_presets[index] == 1016),
                  "lol inside 8 LSB of a rail only", $sformatf("preset %0d lol %b", rail_presets[index], lol));
        end
        report("lol: codes 7 and 1016 are near a rail, codes 8 and 1015 are not", baseline);

        // SWEEP REVERSAL
        // Early stays high for 20 decisions, so the sweep ends on the reversal at step 21 and the code returns
        // to 600. Gear 0 then ends on the first reversal after 16 more steps.
        baseline = failures;
        apply_reset();
        early = 1'b1;
        manual_start(600, 32, RUN, inj_edge);
        for (int update = 0; update <= 42; update++) begin
            run_to(inj_edge, 11 + update);
            expected = update < 37 ? 0 : 1;
            check(dut.gear === 3'(expected), "gear 0 ends on the first reversal 16 steps after the sweep",
                  $sformatf("after step %0d gear %0d", update, dut.gear));
            check(dut.sweeping === (update < 21), "sweep ends on its first reversal",
                  $sformatf("after step %0d", update));
            if (update == 20) check(fine === 10'd620, "sweep reaches 620", $sformatf("fine %0d", fine));
            if (update == 21) check(fine === 10'd600, "sweep returns to its start", $sformatf("fine %0d", fine));
            if (update >= 19) early = !update[0];
        end
        report("sweep: ends on its first reversal with the code back at its start, gear 0 after it", baseline);

        // FREEZE
        baseline = failures;
        apply_reset();
        early = 1'b1;
        manual_start(400, 32, RUN, inj_edge);
        run_to(inj_edge, 11 + 10);
        bus_write(ADDR_CONTROL, RUN | FREEZE);
        expected = fine;
        for (int cycle = 0; cycle < 30; cycle++) begin
            tick();
            check(fine === 10'(expected) && dut.gear === 3'd0, "freeze holds the code and the gear",
                  $sformatf("fine %0d", fine));
        end
        bus_write(ADDR_CONTROL, RUN);
        tick();
        check(fine === 10'(expected + 1), "tracking resumes after freeze", $sformatf("fine %0d", fine));
        report("freeze: fine and gear held for 30 cycles, tracking resumes after", baseline);

        // DISABLE
        baseline = failures;
        bus_write(ADDR_CONTROL, MANUAL | GEAR5);
        check(inj_en === 1'b1, "inj_en still high on the disable edge");
        tick();
        check(inj_en === 1'b0 && div_sync === 1'b0 && lock === 1'b0, "disable drops inj_en one edge later");
        expected = fine;
        tick(20);
        check(fine === 10'(expected), "disable holds the code");
        report("disable: inj_en falls one edge after the write and the code holds", baseline);

        // STARTS THAT DO NOTHING
        baseline = failures;
        apply_reset();
        bus_write(ADDR_FINE_PRESET, 16'd100);
        bus_write(ADDR_CONTROL, ENABLE | START | GEAR5);
        tick(40);
        check(inj_en === 1'b0 && div_sync === 1'b0 && fine === 10'd512 && coarse === 6'd32,
              "start without manual does nothing");
        bus_write(ADDR_CONTROL, MANUAL | START | GEAR5);
        tick(40);
        check(inj_en === 1'b0 && div_sync === 1'b0 && fine === 10'd512, "start without enable does nothing");
        report("start: nothing happens without manual or without enable", baseline);

        // REGISTER READBACK
        baseline = failures;
        apply_reset();
        bus_read(ADDR_CONTROL, value);
        check(value === 16'h0050, "control reset value", $sformatf("%h", value));
        bus_read(ADDR_RATIO, value);
        check(value === 16'd16, "ratio reset value", $sformatf("%h", value));
        bus_read(ADDR_COARSE_PRESET, value);
        check(value === 16'd32, "coarse preset reset value", $sformatf("%h", value));
        bus_read(ADDR_FINE_PRESET, value);
        check(value === 16'd512, "fine preset reset value", $sformatf("%h", value));
        bus_read(ADDR_STATUS, value);
        check(value === 16'h0000, "status reset value", $sformatf("%h", value));
        bus_write(ADDR_CONTROL, 16'h0078);
        bus_read(ADDR_CONTROL, value);
        check(value === 16'h0058, "gear limit above 5 reads as 5, start reads 0", $sformatf("%h", value));
        bus_write(ADDR_COARSE_PRESET, 16'hffff);
        bus_read(ADDR_COARSE_PRESET, value);
        check(value === 16'h003f, "coarse preset is 6 bits", $sformatf("%h", value));
        bus_write(ADDR_FINE_PRESET, 16'hffff);
        bus_read(ADDR_FINE_PRESET, value);
        check(value === 16'h03ff, "fine preset is 10 bits", $sformatf("%h", value));
        early = 1'b1;
        manual_start(700, 11, RUN, inj_edge);
        run_to(inj_edge, 11 + 5);
        bus_read(ADDR_FINE, value);
        check(value === 16'd705, "fine readback", $sformatf("%0d", value));
        bus_read(ADDR_COARSE, value);
        check(value === 16'd11, "coarse readback", $sformatf("%0d", value));
        report("registers: reset values, field widths and code readback", baseline);

        // LOWER GEAR LIMIT
        baseline = failures;
        apply_reset();
        early = 1'b1;
        manual_start(500, 32, ENABLE | MANUAL | 16'h0030, inj_edge);
        run_to(inj_edge, 10);
        for (int update = 0; update <= 100; update++) begin
            run_to(inj_edge, 11 + update);
            expected = update < 18 ? 0 : update < 30 ? (update - 18) / 6 + 1 : 3;
            check(dut.gear === 3'(expected), "ramp stops at the gear limit",
                  $sformatf("after step %0d gear %0d", update, dut.gear));
            check(lock === (update >= 30 + 64), "lock 64 cycles after reaching gear 3");
            early = update[0];
        end
        report("gear limit 3: ramp stops at 3 and lock follows 64 cycles later", baseline);

        // ONE-SIGN LOSS OF LOCK
        // Lock at step 106 as above, then early held high from step 106 on. Decision 107 is the first of
        // the run, so the 128th equal decision is step 234.
        baseline = failures;
        alternating_start(500, 20, 105);
        early = 1'b1;
        run_to(inj_edge, 11 + 106);
        check(lock === 1'b1, "lock before the run of one sign");
        for (int update = 107; update <= 234; update++) begin
            run_to(inj_edge, 11 + update);
            check(lol === (update == 234) && lock === (update < 234), "lol on the 128th equal decision in lock",
                  $sformatf("step %0d lol %b lock %b", update, lol, lock));
            check(div_sync === 1'b0 && dut.gear === 3'd5, "no retreat once locked",
                  $sformatf("step %0d div_sync %b gear %0d", update, div_sync, dut.gear));
        end
        run_to(inj_edge, 11 + 300);
        check(lol === 1'b1 && lock === 1'b0, "lol latched and lock kept low");
        report("lol: raised on the 128th equal decision after lock, which drops lock", baseline);

        // RETREAT EDGE
        // Alternating decisions settle at gear 5 on step 42, with decisions 40 to 42 high. The run counter and
        // the lock window are then set just before a retreat edge that also closes a window with two reversals,
        // once at preset 500 and once at 1016, inside the rail margin, where that edge also raises lol.
        for (int rail = 0; rail < 2; rail++) begin
            baseline = failures;
            alternating_start(rail == 0 ? 500 : 1016, 20, 39);
            early = 1'b1;
            run_to(inj_edge, 11 + 42);
            check(dut.settled === 1'b1 && lol === 1'b0, "settled at gear 5 before the forced edge");
            dut.one_sign_count = 8'd39;
            dut.window_count   = 6'd63;
            dut.window_turns   = 2'd2;
            dut.window_low     = fine;
            dut.window_high    = fine;
            run_to(inj_edge, 11 + 43);
            check(div_sync === 1'b1 && dut.settled === 1'b0, "retreat on the forced edge");
            for (int update = 43; update <= 48; update++) begin
                run_to(inj_edge, 11 + update);
                check(lock === 1'b0, "no lock on or after the retreat edge", $sformatf("step %0d", update));
                check(lol === (rail == 1), "lol at the rail kept through the retreat",
                      $sformatf("step %0d lol %b", update, lol));
            end
            report(rail == 0 ? "retreat edge: a closing lock window sets no lock"
                              : "retreat edge: lol raised at the rail on that edge is kept", baseline);
        end

        if (failures == 0) begin
            $display("PASS tb_sequence: %0d checks", checks);
            $finish;
        end
        $fatal(1, "tb_sequence: %0d of %0d checks failed", failures, checks);
    end

endmodule
