// Self-checking test of the automatic calibration of ilcm_ctrl around a behavioural ring and divider.
`timescale 1ns / 1fs

module tb_calibration;

    localparam logic [3:0] ADDR_CONTROL      = 4'h0;
    localparam logic [3:0] ADDR_RATIO        = 4'h1;
    localparam logic [3:0] ADDR_STATUS       = 4'h4;
    localparam logic [3:0] ADDR_FINE         = 4'h5;
    localparam logic [3:0] ADDR_COARSE       = 4'h6;
    localparam logic [3:0] ADDR_COARSE_COUNT = 4'h7;

    localparam logic [15:0] ENABLE = 16'h0001;
    localparam logic [15:0] START  = 16'h0002;
    localparam logic [15:0] GEAR5  = 16'h0050;
    localparam logic [15:0] RUN    = ENABLE | GEAR5;

    localparam logic [2:0] CAL_COARSE = 3'd1;
    localparam logic [2:0] CAL_FRAME  = 3'd2;
    localparam logic [2:0] CAL_DONE   = 3'd3;
    localparam logic [2:0] CAL_FAILED = 3'd4;

    localparam real REFERENCE_PERIOD = 4.0;      // ns
    localparam real INJECT_DELAY     = 0.030;    // ns, injected ring edge after the reference edge
    localparam real DETECT_DELAY     = 0.030;    // ns, detector sample after the reference edge
    localparam real BETA             = 0.5;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        div_clk = 1'b0;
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

    always #(REFERENCE_PERIOD / 2) clk_ref = !clk_ref;

    ilcm_ctrl dut (
        .clk_ref, .rst_n, .div_clk, .early, .sel, .write, .addr, .wdata, .rdata,
        .coarse, .fine, .ratio, .inj_en, .div_sync, .lock, .lol, .cal_fail
    );

    // RING MODEL
    // The period is linear in the codes. Injection pulls the first ring edge after each reference
    // edge towards INJECT_DELAY by BETA of its error, and the ring is free while inj_en is low.
    real bare_ps   = 91.575;
    real coarse_ps = 6.25;
    real fine_ps   = 0.025;

    real ring_next;
    real last_reference = 0.0;
    logic reference_seen = 1'b0;

    function automatic real ring_period(input int coarse_code, input int fine_code);
        return (bare_ps + coarse_ps * coarse_code + fine_ps * fine_code) * 1.0e-3;
    endfunction

    always @(posedge clk_ref) begin
        last_reference = $realtime;
        reference_seen = 1'b1;
    end

    // DIVIDER MODEL
    // As the transistor divider, DIV_SYNC clears the count, the first ring edge after it falls is
    // edge 0 and DIVCLK rises on edge N. Swallowed pulses stand in for slips.
    logic [4:0] divider_count   = '0;
    logic       divider_waiting = 1'b1;
    logic       divider_counted = 1'b0;
    logic       divider_high    = 1'b0;
    logic       swallowing      = 1'b0;
    int         swallow_left    = 0;

    task automatic divider_edge();
        logic high_before;
        high_before = divider_high;
        if (div_sync) begin
            divider_waiting = 1'b1;
            divider_counted = 1'b0;
            divider_count   = '0;
        end else if (divider_waiting) begin
            divider_waiting = 1'b0;
            divider_count   = '0;
        end else if (divider_count == ratio - 5'd1) begin
            divider_counted = 1'b1;
            divider_count   = '0;
        end else begin
            divider_count = divider_count + 5'd1;
        end
        divider_high = divider_counted && divider_count < ratio / 2;
        if (divider_high && !high_before && swallow_left > 0) begin
            swallowing = 1'b1;
            swallow_left--;
        end else if (!divider_high) begin
            swallowing = 1'b0;
        end
        div_clk = divider_high && !swallowing;
    endtask

    initial begin
        real period;
        real error;
        ring_next = 0.1;
        forever begin
            #(ring_next - $realtime);
            divider_edge();
            period    = ring_period(coarse, fine);
            ring_next = $realtime + period;
            if (inj_en && reference_seen) begin
                error     = $realtime - (last_reference + INJECT_DELAY);
                error     = error - period * $floor(error / period + 0.5);
                ring_next = ring_next - BETA * error;
            end
            reference_seen = 1'b0;
        end
    end

    // DETECTOR MODEL
    // DIVCLK already high at the sample means its edge came early.
    always @(posedge clk_ref) begin
        #(DETECT_DELAY);
        early <= div_clk;
    end

    // BOOKKEEPING
    `include "testbench_tasks.svh"

    // Fine code at which N ring periods equal the reference period, for a coarse code.
    function automatic real fine_target(input int coarse_code, input int divide);
        return ((REFERENCE_PERIOD * 1.0e3 / divide) - bare_ps - coarse_ps * coarse_code) / fine_ps;
    endfunction

    // DIVCLK edges over a 64-cycle window with the fine code at mid-scale.
    function automatic real window_count(input int coarse_code, input int divide);
        return 64.0 * REFERENCE_PERIOD / (divide * ring_period(coarse_code, 512));
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // FRAME MONITOR
    // Every frame must last M + 3 cycles and move the code by its step, or by the next step after
    // a sign reversal (half a step at the last stage, where only a reversal between two of its own
    // frames counts). The stage must advance after a reversal or once the frames allowed at a
    // stage are used up, and only then.
    int   frame_lengths [5] = '{11, 19, 35, 67, 131};
    int   frame_steps   [6] = '{64, 32, 16, 8, 8, 4};
    int   frame_limits  [5] = '{8, 4, 4, 4, 4};
    int   frame_total;
    int   frame_stage;
    int   frame_repeats;
    int   frame_start;
    int   frame_sign;
    int   frame_sign_before;
    logic frame_reversal;
    int   frame_errors;

    task automatic frame_error(input string detail);
        frame_errors++;
        if (frame_errors <= 10) $display("FAIL frame schedule at edge %0d: %s", edge_number, detail);
    endtask

    task automatic frame_closed(input logic [9:0] fine_before, input logic [9:0] fine_after);
        int length;
        int stage;
        int move;
        int expected_move;
        length = edge_number - frame_start;
        stage  = -1;
        foreach (frame_lengths[index])
            if (stage < 0 && frame_lengths[index] == length && index >= frame_stage) stage = index;
        if (stage < 0) begin
            frame_error($sformatf("frame of %0d cycles at stage %0d", length, frame_stage));
            return;
        end

        move = int'(fine_after) - int'(fine_before);
        if (move != 0) frame_sign = move > 0 ? 1 : -1;
        else           frame_sign = fine_before == 10'd0 ? -1 : 1;

        if (frame_total > 0) begin
            if (stage == frame_stage && frame_reversal)
                frame_error("step kept after a sign reversal");
            if (stage == frame_stage + 1 && !frame_reversal && frame_repeats < frame_limits[frame_stage])
                frame_error($sformatf("step changed after %0d frames without a reversal", frame_repeats));
            if (stage > frame_stage + 1)
                frame_error($sformatf("stage %0d follows stage %0d", stage, frame_stage));
        end
        if (stage != frame_stage) begin
            frame_stage   = stage;
            frame_repeats = 0;
        end
        frame_repeats++;
        if (frame_repeats > frame_limits[frame_stage])
            frame_error($sformatf("%0d frames at stage %0d", frame_repeats, frame_stage));

        frame_reversal    = frame_total > 0 && frame_sign != frame_sign_before
                            && !(stage == 4 && frame_repeats == 1);
        frame_sign_before = frame_sign;
        frame_total++;

        expected_move = frame_steps[frame_reversal ? stage + 1 : stage] * frame_sign;
        if (move != expected_move && fine_after != 10'd0 && fine_after != 10'd1023)
            frame_error($sformatf("move %0d in a frame of %0d cycles, expected %0d", move, length,
                                  expected_move));
    endtask

    // The frames may end only at the last stage, on a reversal or with its frames used up.
    task automatic frames_ended();
        if (frame_stage != 4 || !(frame_reversal || frame_repeats == frame_limits[4]))
            frame_error($sformatf("frames ended at stage %0d after %0d frames there, reversal %b",
                                  frame_stage, frame_repeats, frame_reversal));
    endtask

    // CALIBRATION RUN
    // Starts calibration, follows it to injection or failure and checks every stage on the way.
    // Returns the code at the end of the frames.
    task automatic calibrate(input int divide, input logic expect_fail, input logic expect_lock,
                             input string name, output int fine_end);
        int   start_edge;
        int   coarse_edges;
        real  target;
        real  count_expected;
        logic [15:0] value;
        logic [9:0]  fine_before;
        int   inject_edge;
        int   baseline;

        baseline = failures;
        frame_total       = 0;
        frame_stage       = 0;
        frame_repeats     = 0;
        frame_errors      = 0;
        frame_sign_before = 0;
        frame_reversal    = 1'b0;

        // Start
        check(dut.calibration_state === CAL_COARSE, "calibration starts with the coarse search",
              $sformatf("state %0d", dut.calibration_state));
        check(div_sync === 1'b1 && inj_en === 1'b0 && coarse === 6'd32 && fine === 10'd512
              && ratio === 5'(divide), "start: divider cleared, injection off, codes at mid-scale",
              $sformatf("div_sync %b coarse %0d fine %0d ratio %0d", div_sync, coarse, fine, ratio));
        start_edge = edge_number;

        // Coarse search
        while (dut.calibration_state === CAL_COARSE && edge_number - start_edge < 1000) begin
            check(fine === 10'd512 && inj_en === 1'b0, "coarse search: fine at mid-scale, injection off");
            tick();
        end
        coarse_edges = edge_number - start_edge;
        check(coarse_edges == 6 * 70, "coarse search takes 6 windows of 70 cycles",
              $sformatf("%0d cycles", coarse_edges));
        check(div_sync === 1'b1, "first frame starts as the coarse search ends");

        if (coarse != 6'd0)
            check(window_count(coarse, divide) > 62.5, "coarse end point not slow by more than a count",
                  $sformatf("coarse %0d count %.2f", coarse, window_count(coarse, divide)));
        if (coarse != 6'd63)
            check(window_count(coarse + 1, divide) < 65.5, "next coarse code not fast",
                  $sformatf("coarse %0d count %.2f", coarse + 1, window_count(coarse + 1, divide)));
        count_expected = window_count(coarse | 6'd1, divide);
        check(magnitude(real'(dut.coarse_count) - count_expected) <= 1.5,
              "last coarse count matches the model",
              $sformatf("count %0d, model %.2f", dut.coarse_count, count_expected));

        // Frames
        frame_start = edge_number;
        fine_before = fine;
        while (dut.calibration_state === CAL_FRAME && edge_number - start_edge < 3000) begin
            check(inj_en === 1'b0, "frames: injection off");
            tick();
            if (div_sync === 1'b1 || dut.calibration_state !== CAL_FRAME) begin
                frame_closed(fine_before, fine);
                frame_start = edge_number;
            end
            fine_before = fine;
        end
        frames_ended();
        check(frame_errors == 0, "frame schedule", $sformatf("%0d errors", frame_errors));
        check(frame_total >= 2 && frame_total <= 24, "frames bounded",
              $sformatf("%0d frames", frame_total));
        fine_end = fine;
        target   = fine_target(coarse, divide);
        $display("     %s: ratio %0d coarse %0d count %0d, %0d frames, fine %0d, target %.1f, %0d cycles",
                 name, divide, coarse, dut.coarse_count, frame_total, fine, target,
                 edge_number - start_edge);

        if (expect_fail) begin
            check(cal_fail === 1'b1 && inj_en === 1'b0, "unreachable target sets cal_fail with injection off");
            check(fine < 10'd8 || fine > 10'd1015, "failure only within 8 LSB of a rail",
                  $sformatf("fine %0d", fine));
            bus_read(ADDR_STATUS, value);
            check(value[7:5] === CAL_FAILED && value[2] === 1'b1 && value[3] === 1'b0,
                  "status shows the failed calibration", $sformatf("status %h", value));
            repeat (1500) begin
                tick();
                check(inj_en === 1'b0 && lock === 1'b0 && cal_fail === 1'b1 && div_sync === 1'b0,
                      "after cal_fail injection stays off and lock never rises");
            end
        end else begin
            check(cal_fail === 1'b0 && inj_en === 1'b1, "calibration passes and enables injection");
            check(magnitude(real'(fine) - target) <= 16.0, "frames end within 16 LSB of the target",
                  $sformatf("fine %0d target %.1f", fine, target));
            check(dut.calibration_state === CAL_DONE, "calibration state done");
            inject_edge = edge_number;
            tick(7);
            check(div_sync === 1'b0, "no div_sync before 8 cycles");
            tick();
            check(div_sync === 1'b1, "div_sync 8 cycles after inj_en");
            if (expect_lock) begin
                while (lock !== 1'b1 && edge_number - inject_edge < 600) begin
                    check(lol === 1'b0, "no lol before lock");
                    tick();
                end
                check(lock === 1'b1, "lock within 600 cycles of inj_en",
                      $sformatf("%0d cycles", edge_number - inject_edge));
                $display("     %s: lock %0d cycles after inj_en, fine %0d", name,
                         edge_number - inject_edge, fine);
            end
        end
        if (expect_fail) report($sformatf("%s: coarse search, frames and cal_fail", name), baseline);
        else             report($sformatf("%s: coarse search, frames and lock", name), baseline);
    endtask

    task automatic start_calibration(input int divide);
        bus_write(ADDR_RATIO, 16'(divide));
        bus_write(ADDR_CONTROL, RUN | START);
        check(dut.calibration_state !== CAL_COARSE, "nothing starts on the write edge");
        tick();
    endtask

    task automatic set_ring(input real bare, input real coarse_step, input real fine_step);
        bare_ps   = bare;
        coarse_ps = coarse_step;
        fine_ps   = fine_step;
    endtask

    // Bare period that puts the target at a real coarse code with the fine code at mid-scale.
    function automatic real bare_for(input real coarse_code, input int divide, input real coarse_step,
                                     input real fine_step);
        return REFERENCE_PERIOD * 1.0e3 / divide - coarse_step * coarse_code - fine_step * 512.0;
    endfunction

    int          fine_end;
    int          baseline;
    int          lock_edge;
    logic [9:0]  expected_fine;
    real         coarse_target;
    logic [15:0] value;
    real         in_range [3][2] = '{'{16.0, 23.3}, '{12.0, 40.6}, '{18.0, 9.8}};
    real         start_phases [2] = '{0.013, 0.137};

    initial begin
        // COARSE SEARCH IN RANGE
        // Every target is started from two ring phases.
        foreach (in_range[index]) foreach (start_phases[phase]) begin
            set_ring(bare_for(in_range[index][1], int'(in_range[index][0]), 6.25, 0.025), 6.25, 0.025);
            apply_reset();
            ring_next = $realtime + start_phases[phase];
            start_calibration(int'(in_range[index][0]));
            calibrate(int'(in_range[index][0]), 1'b0, 1'b1,
                      $sformatf("in range, target at coarse %.1f, ring phase %0d ps", in_range[index][1],
                                int'(start_phases[phase] * 1.0e3)), fine_end);
            baseline = failures;
            bus_read(ADDR_STATUS, value);
            check(value[7:5] === CAL_DONE && value[0] === 1'b1 && value[1] === 1'b0 && value[2] === 1'b0
                  && value[3] === 1'b1 && value[10:8] === 3'd5, "status in lock", $sformatf("%h", value));
            bus_read(ADDR_COARSE, value);
            check(value === 16'(coarse), "coarse readback");
            expected_fine = fine;
            bus_read(ADDR_FINE, value);
            check(value === 16'(expected_fine), "fine readback");
            bus_read(ADDR_COARSE_COUNT, value);
            check(value === 16'(dut.coarse_count) && value >= 16'd60 && value <= 16'd68,
                  "coarse count readback", $sformatf("%0d", value));
            report("registers: status, codes and coarse count after calibration", baseline);
        end

        // EVERY RATIO
        // Four targets spread over the coarse range at each ratio.
        for (int divide = 12; divide <= 18; divide++) begin
            for (int position = 0; position < 4; position++) begin
                coarse_target = 5.3 + 15.1 * position + 0.9 * (divide - 12);
                set_ring(bare_for(coarse_target, divide, 6.25, 0.025), 6.25, 0.025);
                apply_reset();
                ring_next = $realtime + 0.019 * (position + divide);
                start_calibration(divide);
                calibrate(divide, 1'b0, 1'b1, $sformatf("ratio %0d, target at coarse %.1f", divide,
                                                        coarse_target), fine_end);
            end
        end

        // COARSE RAIL AT THE BOTTOM
        // Coarse 0 with fine at mid-scale is slow, but fine 252 still reaches the target.
        set_ring(222.222 + 6.5 - 12.8, 6.25, 0.025);
        apply_reset();
        start_calibration(18);
        calibrate(18, 1'b0, 1'b1, "coarse rail at 0", fine_end);
        check(coarse === 6'd0, "coarse search ends on its bottom rail", $sformatf("coarse %0d", coarse));

        // COARSE RAIL AT THE TOP
        set_ring(333.333 - 6.0 - 63.0 * 3.0 - 12.8, 3.0, 0.025);
        apply_reset();
        start_calibration(12);
        calibrate(12, 1'b0, 1'b1, "coarse rail at 63", fine_end);
        check(coarse === 6'd63, "coarse search ends on its top rail", $sformatf("coarse %0d", coarse));

        // UNREACHABLE TARGET
        // The ring tops out 1 ps a period slow with every bank off.
        set_ring(222.222 + 1.0, 6.25, 0.025);
        apply_reset();
        start_calibration(18);
        calibrate(18, 1'b1, 1'b0, "unreachable target", fine_end);
        check(coarse === 6'd0 && fine_end < 8, "codes end at the bottom rail");

        // RING TOPPING OUT AT 4.4 GHZ
        set_ring(1.0e3 / 4.4, 6.25, 0.025);
        apply_reset();
        start_calibration(18);
        calibrate(18, 1'b1, 1'b0, "ring topping out at 4.4 GHz", fine_end);

        // COUNT-BASED LOSS OF LOCK
        set_ring(bare_for(23.3, 16, 6.25, 0.025), 6.25, 0.025);
        apply_reset();
        start_calibration(16);
        calibrate(16, 1'b0, 1'b1, "count rule", fine_end);
        baseline = failures;
        lock_edge = edge_number;
        repeat (3 * 1024) begin
            tick();
            check(lock === 1'b1 && lol === 1'b0, "three count windows in lock without lol");
        end
        check(dut.lock_marked === 1'b1, "count windows running");
        swallow_left = 1;
        repeat (2 * 1024) begin
            tick();
            check(lol === 1'b0, "one lost DIVCLK pulse is within the count tolerance");
        end
        swallow_left = 3;
        while (lol !== 1'b1 && edge_number - lock_edge < 8 * 1024) tick();
        check(lol === 1'b1 && lock === 1'b0, "three lost DIVCLK pulses raise lol and drop lock");
        check(dut.one_sign_count < 8'd128 && !dut.near_rail, "lol comes from the count rule",
              $sformatf("one-sign count %0d fine %0d", dut.one_sign_count, fine));
        tick(2048);
        check(lol === 1'b1 && lock === 1'b0, "lol stays until the next start");
        report("lol: a count off by 3 over 1024 cycles raises lol, off by 1 does not", baseline);

        // RATIO WRITE RESTART
        set_ring(bare_for(23.3, 16, 6.25, 0.025), 6.25, 0.025);
        apply_reset();
        start_calibration(16);
        calibrate(16, 1'b0, 1'b1, "ratio 16 before the write", fine_end);
        baseline = failures;
        tick(10);
        check(lock === 1'b1, "locked before the ratio write");
        bus_write(ADDR_RATIO, 16'd17);
        check(inj_en === 1'b0 && lock === 1'b0 && ratio === 5'd16,
              "ratio write drops inj_en and lock on its edge");
        tick();
        report("ratio: an accepted write in lock drops inj_en and lock", baseline);
        calibrate(17, 1'b0, 1'b1, "ratio 17 after the write", fine_end);

        if (failures == 0) begin
            $display("PASS tb_calibration: %0d checks", checks);
            $finish;
        end
        $fatal(1, "tb_calibration: %0d of %0d checks failed", failures, checks);
    end

endmodule
