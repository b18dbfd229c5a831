// Calibration, sequencer, bang-bang tracking loop and registers of the injection-locked clock multiplier.
module ilcm_ctrl #(
    parameter int unsigned COARSE_RESET = 32,
    parameter int unsigned FINE_RESET   = 512,
    parameter int unsigned RATIO_RESET  = 16
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        early,

    input  logic        sel,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic [5:0]  coarse,
    output logic [9:0]  fine,
    output logic [4:0]  ratio,
    output logic        inj_en,
    output logic        div_sync,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    // REGISTER MAP
    localparam logic [3:0] ADDR_CONTROL       = 4'h0;
    localparam logic [3:0] ADDR_RATIO         = 4'h1;
    localparam logic [3:0] ADDR_COARSE_PRESET = 4'h2;
    localparam logic [3:0] ADDR_FINE_PRESET   = 4'h3;
    localparam logic [3:0] ADDR_STATUS        = 4'h4;
    localparam logic [3:0] ADDR_FINE          = 4'h5;
    localparam logic [3:0] ADDR_COARSE        = 4'h6;
    localparam logic [3:0] ADDR_COARSE_COUNT  = 4'h7;

    // SEQUENCE TIMING
    localparam int SYNC_DELAY  = 8;        // inj_en to div_sync, in clk_ref cycles
    localparam int HOLD_CYCLES = 3;        // div_sync fall to first accumulator step

    // CALIBRATION
    localparam int COUNT_BITS      = 12;   // no wrap inside a window below 4 divided edges a cycle
    localparam int COARSE_SETTLE   = 6;    // covers the divider restart, the bank and the synchroniser
    localparam int COARSE_WINDOW   = 64;
    localparam int FINE_MIDSCALE   = 512;
    localparam int FRAME_STAGES    = 5;
    localparam int FIRST_FRAMES    = 8;    // frames allowed at the first step, enough to reach a rail
    localparam int LATER_FRAMES    = 4;    // frames allowed at each later step
    localparam int LOCK_COUNT      = 1024;
    localparam int COUNT_TOLERANCE = 1;    // one edge of synchroniser uncertainty

    // TRACKING LOOP
    localparam int FRACTION_BITS  = 5;
    localparam int GEAR_TOP       = 5;
    localparam int GEAR0_MINIMUM  = 16;
    localparam int GEAR0_MAXIMUM  = 24;
    localparam int SWEEP_MAXIMUM  = 40;    // sweep steps without a reversal before a retreat
    localparam int GEAR_DWELL     = 6;
    localparam int LOCK_CYCLES    = 64;
    localparam int LOCK_SPAN      = 4;     // largest fine max minus min inside a lock window
    localparam int LOCK_TURNS     = 2;     // sign reversals a lock window needs
    localparam int RAIL_MARGIN    = 8;
    localparam int RETREAT_RUN    = 40;    // equal decisions before lock that send tracking back to gear 0
    localparam int ONE_SIGN_LIMIT = 128;
    localparam int RATIO_MINIMUM  = 12;
    localparam int RATIO_MAXIMUM  = 18;

    localparam int ACCUMULATOR_BITS = 10 + FRACTION_BITS;
    localparam logic [ACCUMULATOR_BITS-1:0] ACCUMULATOR_TOP = '1;
    localparam logic [FRACTION_BITS-1:0]    FRACTION_HALF   = 1 << (FRACTION_BITS - 1);

    typedef enum logic [2:0] {
        IDLE,
        INJECT,
        SYNC,
        HOLD,
        TRACK,
        COARSE,
        FRAME,
        FAILED
    } state_t;

    localparam logic [2:0] CAL_NONE   = 3'd0;   // idle, or a manual sequence
    localparam logic [2:0] CAL_COARSE = 3'd1;
    localparam logic [2:0] CAL_FRAME  = 3'd2;
    localparam logic [2:0] CAL_DONE   = 3'd3;   // injection sequence or tracking after calibration
    localparam logic [2:0] CAL_FAILED = 3'd4;

    state_t state;

    logic       enable;
    logic       manual;
    logic       freeze;
    logic [2:0] gear_limit;
    logic [4:0] ratio_setting;            // applied to the divider at each start
    logic       ratio_error;
    logic [5:0] coarse_preset;
    logic [9:0] fine_preset;
    logic       start_request;

    logic [4:0] sequence_count;

    logic                  automatic_run;      // sequence started by calibration
    logic [7:0]            calibration_count;
    logic [2:0]            coarse_bit;
    logic [COUNT_BITS-1:0] count_mark;
    logic [COUNT_BITS-1:0] coarse_count;        // last coarse window, for readback
    logic [2:0]            frame_stage;
    logic [2:0]            frame_repeat;
    logic                  frame_sign;
    logic                  frame_sign_seen;
    logic [2:0]            calibration_state;

    logic                        early_decision;
    logic                        early_last;
    logic                        decision_seen;
    logic [ACCUMULATOR_BITS-1:0] accumulator;
    logic [2:0]                  gear;
    logic [5:0]                  gear_count;
    logic                        settled;
    logic                        sweeping;
    logic                        swept;
    logic [ACCUMULATOR_BITS-1:0] anchor;

    logic [9:0] window_low;
    logic [9:0] window_high;
    logic [5:0] window_count;
    logic [1:0] window_turns;
    logic [7:0] one_sign_count;

    logic [COUNT_BITS-1:0] lock_mark;
    logic [$clog2(LOCK_COUNT)-1:0] lock_cycle;
    logic                  lock_marked;

    // BUS DECODE
    logic control_write;
    logic ratio_write;
    logic ratio_valid;
    logic ratio_accept;
    logic running;
    logic restart;

    assign control_write = sel && write && addr == ADDR_CONTROL;
    assign ratio_write   = sel && write && addr == ADDR_RATIO;
    assign ratio_valid   = wdata[4:0] >= 5'(RATIO_MINIMUM) && wdata[4:0] <= 5'(RATIO_MAXIMUM)
                           && wdata[15:5] == '0;
    assign ratio_accept  = ratio_write && ratio_valid;
    assign running       = state != IDLE;

    // A ratio change under injection would keep the ring at the old frequency with lock still
    // asserted, so an accepted write stops the sequence here and starts it again next cycle.
    assign restart = ratio_accept && enable && running;

    // REGISTER WRITES
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            manual        <= 1'b0;
            freeze        <= 1'b0;
            gear_limit    <= 3'(GEAR_TOP);
            ratio_setting <= 5'(RATIO_RESET);
            ratio_error   <= 1'b0;
            coarse_preset <= 6'(COARSE_RESET);
            fine_preset   <= 10'(FINE_RESET);
            start_request <= 1'b0;
        end else begin
            start_request <= (control_write && wdata[1]) || restart;

            if (control_write) begin
                enable     <= wdata[0];
                manual     <= wdata[2];
                freeze     <= wdata[3];
                gear_limit <= wdata[6:4] > 3'(GEAR_TOP) ? 3'(GEAR_TOP) : wdata[6:4];
            end

            if (ratio_write) begin
                if (ratio_valid) ratio_setting <= wdata[4:0];
                ratio_error <= !ratio_valid;
            end

            if (sel && write && addr == ADDR_COARSE_PRESET) coarse_preset <= wdata[5:0];
            if (sel && write && addr == ADDR_FINE_PRESET)   fine_preset   <= wdata[9:0];
        end
    end

    // CALIBRATION STATE
    always_comb begin
        case (state)
            COARSE:                     calibration_state = CAL_COARSE;
            FRAME:                      calibration_state = CAL_FRAME;
            FAILED:                     calibration_state = CAL_FAILED;
            INJECT, SYNC, HOLD, TRACK:  calibration_state = automatic_run ? CAL_DONE : CAL_NONE;
            default:                    calibration_state = CAL_NONE;
        endcase
    end

    // REGISTER READS
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else if (sel && !write) begin
            case (addr)
                ADDR_CONTROL:       rdata <= {9'b0, gear_limit, freeze, manual, 1'b0, enable};
                ADDR_RATIO:         rdata <= {11'b0, ratio_setting};
                ADDR_COARSE_PRESET: rdata <= {10'b0, coarse_preset};
                ADDR_FINE_PRESET:   rdata <= {6'b0, fine_preset};
                ADDR_STATUS:        rdata <= {5'b0, gear, calibration_state, ratio_error, inj_en, cal_fail,
                                              lol, lock};
                ADDR_FINE:          rdata <= {6'b0, fine};
                ADDR_COARSE:        rdata <= {10'b0, coarse};
                ADDR_COARSE_COUNT:  rdata <= {4'b0, coarse_count};
                default:            rdata <= '0;
            endcase
        end
    end

    // DIVIDED CLOCK COUNT
    // div_clk is asynchronous to clk_ref and runs up to several times faster during the coarse
    // search, so it is counted in its own domain and crosses as a registered Gray code. Each
    // sample is then the count at the sampling edge or one less.
    logic [1:0]            divider_reset_sync;
    logic                  divider_rst_n;
    logic [COUNT_BITS-1:0] divider_binary;
    logic [COUNT_BITS-1:0] divider_binary_next;
    logic [COUNT_BITS-1:0] divider_gray;
    (* async_reg = "true" *) logic [COUNT_BITS-1:0] gray_meta;
    (* async_reg = "true" *) logic [COUNT_BITS-1:0] gray_sync;
    logic [COUNT_BITS-1:0] count_now;           // at the clk_ref edge two edges back
    logic [COUNT_BITS-1:0] divided_count;

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        for (int index = 0; index < COUNT_BITS; index++) binary[index] = ^(gray >> index);
        return binary;
    endfunction

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) divider_reset_sync <= '0;
        else        divider_reset_sync <= {divider_reset_sync[0], 1'b1};
    end

    assign divider_rst_n       = divider_reset_sync[1];
    assign divider_binary_next = divider_binary + 1'b1;

    always_ff @(posedge div_clk or negedge divider_rst_n) begin
        if (!divider_rst_n) begin
            divider_binary <= '0;
            divider_gray   <= '0;
        end else begin
            divider_binary <= divider_binary_next;
            divider_gray   <= divider_binary_next ^ (divider_binary_next >> 1);
        end
    end

    assign count_now = gray_to_binary(gray_sync);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta     <= '0;
            gray_sync     <= '0;
            divided_count <= '0;
        end else begin
            gray_meta     <= divider_gray;
            gray_sync     <= gray_meta;
            divided_count <= count_now;
        end
    end

    // COARSE SEARCH
    // A count of 64 or more means a ring at or above the target, which needs more capacitance, so
    // the trial bit is kept. Taking 64 itself as fast centres the end point better than 65.
    logic [COUNT_BITS-1:0] coarse_window;
    logic                  coarse_fast;
    logic [5:0]            coarse_mask;
    logic [5:0]            coarse_next;
    logic                  coarse_window_end;

    assign coarse_window     = divided_count - count_mark;
    assign coarse_fast       = coarse_window >= COUNT_BITS'(COARSE_WINDOW);
    assign coarse_mask       = 6'b1 << coarse_bit;
    assign coarse_next       = (coarse_fast ? coarse : coarse & ~coarse_mask) | (coarse_mask >> 1);
    assign coarse_window_end = calibration_count == 8'(COARSE_SETTLE - 1 + COARSE_WINDOW);

    // FINE FRAMES
    // DIV_SYNC rises on edge S, and divided edge k falls due at reference edge S + 1 + k. The count
    // of divided edges up to that reference edge is in count_now on edge S + 3 + k, so a frame of M
    // cycles closes on edge S + 3 + M.
    //
    // The frame's sign is the count of divided edges between reference edges S + 1 and S + 1 + M
    // (M or more means a fast ring). The detector gives the same sign to within the skew between
    // clk_ref and its own clock, but it aliases once the drift over the frame passes half a
    // reference period, which a frame at a rail reaches when the target is out of reach.
    logic [COUNT_BITS-1:0] frame_edges;
    logic                  frame_fast;
    logic [7:0]            frame_cycles;
    logic [9:0]            frame_step;
    logic [9:0]            frame_next_step;
    logic [9:0]            frame_move;
    logic [2:0]            frame_limit;
    logic                  frame_end;
    logic                  frame_reversal;
    logic                  frame_turn;
    logic                  frame_last;
    logic [10:0]           frame_raised;
    logic [9:0]            frame_fine;
    logic                  frame_outward;

    always_comb begin
        case (frame_stage)
            3'd0:    begin frame_step = 10'd64; frame_next_step = 10'd32; frame_cycles = 8'd8;   end
            3'd1:    begin frame_step = 10'd32; frame_next_step = 10'd16; frame_cycles = 8'd16;  end
            3'd2:    begin frame_step = 10'd16; frame_next_step = 10'd8;  frame_cycles = 8'd32;  end
            3'd3:    begin frame_step = 10'd8;  frame_next_step = 10'd8;  frame_cycles = 8'd64;  end
            default: begin frame_step = 10'd8;  frame_next_step = 10'd4;  frame_cycles = 8'd128; end
        endcase
    end

    // A reversal puts the target between this code and the last, so the move that follows it
    // already takes the next step. At the last stage only a reversal between two of its own frames
    // counts, because the 64-cycle frames before it carry twice the restart error. That reversal
    // moves half a step and ends the frames.

    assign frame_limit    = frame_stage == 3'd0 ? 3'(FIRST_FRAMES - 1) : 3'(LATER_FRAMES - 1);
    assign frame_end      = state == FRAME && calibration_count == frame_cycles + 8'd2;
    assign frame_edges    = count_now - count_mark;
    assign frame_fast     = frame_edges >= COUNT_BITS'(frame_cycles);
    assign frame_reversal = frame_sign_seen && frame_fast != frame_sign;
    assign frame_turn     = frame_reversal && (frame_stage != 3'(FRAME_STAGES - 1) || frame_repeat != '0);
    assign frame_last     = frame_stage == 3'(FRAME_STAGES - 1)
                            && (frame_turn || frame_repeat == frame_limit);
    assign frame_move     = frame_turn ? frame_next_step : frame_step;
    assign frame_raised   = {1'b0, fine} + {1'b0, frame_move};

    assign frame_fine = frame_fast ? (frame_raised[10] ? 10'd1023 : frame_raised[9:0])
                                   : (fine < frame_move ? 10'd0 : fine - frame_move);

    assign frame_outward = frame_fast ? frame_fine > 10'(1023 - RAIL_MARGIN)
                                      : frame_fine < 10'(RAIL_MARGIN);

    // RETREAT
    // Before lock, a run of one sign means that the code is far from the balance or that the ring has
    // slipped against the divider, so the sequence resynchronises the divider and tracking starts again
    // from gear 0, rather than spend hundreds of cycles at the top gear. A converged loop at gear 5 holds
    // one sign for at most 32 steps across an LSB plus the decision latency, hence 40.
    logic advance;
    logic same_sign;
    logic reversal;
    logic sweep_reversal;
    logic sweep_end;
    logic retreat;

    assign advance   = state == TRACK && enable && !restart && !freeze;
    assign same_sign = one_sign_count != '0 && early_decision == early_last;
    assign reversal  = decision_seen && early_decision != early_last;

    // SWEEP
    // Tracking opens with a sweep at gear 0, one LSB a cycle past the usual 24 cycles, which carries a ring
    // that lies outside the injection's reach round to the null. At its first reversal the code returns to
    // where the sweep began, so the offset that moved the phase does not strand the code past the balance.
    // A sweep that finds no reversal has usually caught the ring an edge away from the divider's count, so
    // it ends as a retreat to the same code. A second one in a row keeps its code, so a preset far from the
    // balance is still walked to it.
    assign sweep_reversal = sweeping && gear_count != '0 && reversal;
    assign sweep_end      = advance && sweeping && !sweep_reversal && gear_count == 6'(SWEEP_MAXIMUM - 1);
    assign retreat        = (advance && settled && !lock && !lol && gear != '0 && same_sign
                             && one_sign_count == 8'(RETREAT_RUN - 1)) || sweep_end;

    // SEQUENCER
    logic manual_start;
    logic automatic_start;
    assign manual_start    = start_request && enable && manual;
    assign automatic_start = start_request && enable && !manual;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            sequence_count    <= '0;
            inj_en            <= 1'b0;
            div_sync          <= 1'b0;
            coarse            <= 6'(COARSE_RESET);
            ratio             <= 5'(RATIO_RESET);
            cal_fail          <= 1'b0;
            automatic_run     <= 1'b0;
            calibration_count <= '0;
            coarse_bit        <= '0;
            count_mark        <= '0;
            coarse_count      <= '0;
            frame_stage       <= '0;
            frame_repeat      <= '0;
            frame_sign        <= 1'b0;
            frame_sign_seen   <= 1'b0;
        end else if (!enable || restart) begin
            state    <= IDLE;
            inj_en   <= 1'b0;
            div_sync <= 1'b0;
            cal_fail <= 1'b0;
        end else if (manual_start) begin
            state          <= INJECT;
            sequence_count <= '0;
            inj_en         <= 1'b1;
            div_sync       <= 1'b0;
            coarse         <= coarse_preset;
            ratio          <= ratio_setting;
            cal_fail       <= 1'b0;
            automatic_run  <= 1'b0;
        end else if (automatic_start) begin
            // The DIV_SYNC pulse clears the divider, which then runs free through the search.
            state             <= COARSE;
            inj_en            <= 1'b0;
            div_sync          <= 1'b1;
            coarse            <= 6'b100000;
            coarse_bit        <= 3'd5;
            ratio             <= ratio_setting;
            cal_fail          <= 1'b0;
            automatic_run     <= 1'b1;
            calibration_count <= '0;
        end else begin
            case (state)
                IDLE: ;

                COARSE: begin
                    div_sync          <= 1'b0;
                    calibration_count <= calibration_count + 1'b1;
                    if (calibration_count == 8'(COARSE_SETTLE - 1)) count_mark <= divided_count;

                    if (coarse_window_end) begin
                        calibration_count <= '0;
                        coarse_count      <= coarse_window;
                        coarse            <= coarse_next;
                        coarse_bit        <= coarse_bit - 1'b1;

                        // A search that ends on a rail goes on to the frames, which may still
                        // reach the target with the fine bank.
                        if (coarse_bit == '0) begin
                            state           <= FRAME;
                            div_sync        <= 1'b1;
                            frame_stage     <= '0;
                            frame_repeat    <= '0;
                            frame_sign_seen <= 1'b0;
                        end
                    end
                end

                FRAME: begin
                    div_sync          <= 1'b0;
                    calibration_count <= calibration_count + 1'b1;
                    if (calibration_count == 8'd2) count_mark <= count_now;

                    if (frame_end) begin
                        calibration_count <= '0;
                        frame_sign        <= frame_fast;
                        frame_sign_seen   <= 1'b1;

                        if (!frame_last) begin
                            div_sync <= 1'b1;
                            if (frame_turn || frame_repeat == frame_limit) begin
                                frame_stage  <= frame_stage + 1'b1;
                                frame_repeat <= '0;
                            end else begin
                                frame_repeat <= frame_repeat + 1'b1;
                            end
                        end else if (frame_outward) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                        end else begin
                            state          <= INJECT;
                            sequence_count <= '0;
                            inj_en         <= 1'b1;
                        end
                    end
                end

                FAILED: ;

                INJECT: begin
                    sequence_count <= sequence_count + 1'b1;
                    if (sequence_count == 5'(SYNC_DELAY - 1)) begin
                        div_sync <= 1'b1;
                        state    <= SYNC;
                    end
                end

                SYNC: begin
                    div_sync       <= 1'b0;
                    sequence_count <= '0;
                    state          <= HOLD;
                end

                // Hold the accumulator until the decision on the first divided edge is registered,
                // HOLD_CYCLES edges after div_sync falls. Earlier decisions come from a divider
                // that is not yet aligned and would drive gear 0 the wrong way.
                HOLD: begin
                    sequence_count <= sequence_count + 1'b1;
                    if (sequence_count == 5'(HOLD_CYCLES - 2)) state <= TRACK;
                end

                TRACK: begin
                    if (retreat) begin
                        div_sync <= 1'b1;
                        state    <= SYNC;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // DETECTOR SAMPLE
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) early_decision <= 1'b0;
        else        early_decision <= early;
    end

    // INTEGRAL PATH
    logic [ACCUMULATOR_BITS-1:0] step;
    logic [ACCUMULATOR_BITS:0]   raised;
    logic [ACCUMULATOR_BITS-1:0] accumulator_next;
    logic                        leave_gear;

    assign step     = ACCUMULATOR_BITS'(1) << (FRACTION_BITS - int'(gear));
    assign raised   = {1'b0, accumulator} + {1'b0, step};

    assign accumulator_next = early_decision
                              ? (raised[ACCUMULATOR_BITS] ? ACCUMULATOR_TOP : raised[ACCUMULATOR_BITS-1:0])
                              : (accumulator < step ? '0 : accumulator - step);

    always_comb begin
        if (gear == 3'd0)
            leave_gear = (gear_count >= 6'(GEAR0_MINIMUM - 1) && reversal)
                         || gear_count == 6'(GEAR0_MAXIMUM - 1);
        else
            leave_gear = gear_count == 6'(GEAR_DWELL - 1);
    end

    assign fine = accumulator[ACCUMULATOR_BITS-1:FRACTION_BITS];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            // Start half an LSB into the code so that the first steps up and down are symmetric.
            accumulator   <= {10'(FINE_RESET), FRACTION_HALF};
            early_last    <= 1'b0;
            decision_seen <= 1'b0;
            gear          <= '0;
            gear_count    <= '0;
            settled       <= 1'b0;
            sweeping      <= 1'b0;
            swept         <= 1'b0;
            anchor        <= {10'(FINE_RESET), FRACTION_HALF};
        end else if (manual_start) begin
            accumulator   <= {fine_preset, FRACTION_HALF};
            decision_seen <= 1'b0;
            gear          <= '0;
            gear_count    <= '0;
            settled       <= 1'b0;
            sweeping      <= 1'b1;
            swept         <= 1'b0;
        end else if (automatic_start) begin
            accumulator   <= {10'(FINE_MIDSCALE), FRACTION_HALF};
            decision_seen <= 1'b0;
            gear          <= '0;
            gear_count    <= '0;
            settled       <= 1'b0;
            sweeping      <= 1'b1;
            swept         <= 1'b0;
        end else if (frame_end && enable && !restart) begin
            accumulator <= {frame_fine, FRACTION_HALF};
        end else if (advance) begin
            accumulator   <= accumulator_next;
            early_last    <= early_decision;
            decision_seen <= 1'b1;

            if (sweeping && gear_count == '0) anchor <= accumulator;

            // Gear schedule
            if (retreat) begin
                if (sweep_end && !swept) accumulator <= anchor;
                swept      <= sweep_end;
                gear       <= '0;
                gear_count <= '0;
                settled    <= 1'b0;
                sweeping   <= 1'b1;
            end else if (sweeping) begin
                if (sweep_reversal) begin
                    accumulator <= anchor;
                    sweeping    <= 1'b0;
                    swept       <= 1'b0;
                    gear_count  <= '0;
                end else begin
                    gear_count <= gear_count + 1'b1;
                end
            end else if (settled) begin
                gear <= gear_limit;
            end else if (leave_gear) begin
                gear_count <= '0;
                if (gear >= gear_limit) begin
                    settled <= 1'b1;
                end else begin
                    gear <= gear + 1'b1;
                    if (gear + 1'b1 == gear_limit) settled <= 1'b1;
                end
            end else begin
                gear_count <= gear_count + 1'b1;
            end
        end
    end

    // LOCK AND LOSS OF LOCK
    logic       monitor;
    logic [9:0] low_next;
    logic [9:0] high_next;
    logic       window_break;
    logic       near_rail;

    assign monitor      = advance && settled;
    assign low_next     = fine < window_low  ? fine : window_low;
    assign high_next    = fine > window_high ? fine : window_high;
    assign window_break = high_next - low_next > 10'(LOCK_SPAN);
    assign near_rail    = fine < 10'(RAIL_MARGIN) || fine > 10'(1023 - RAIL_MARGIN);

    // A window needs two reversals, not only both signs, because a ring that slips against the divider
    // also gives both signs: one run ending and the next beginning, each shorter than the retreat run.
    logic [1:0] turns_next;
    assign turns_next = window_turns == 2'(LOCK_TURNS) || !reversal ? window_turns : window_turns + 1'b1;

    // The count rule runs only after an automatic calibration, because manual mode may run with
    // the divider stopped or its output not connected.
    logic [COUNT_BITS-1:0] lock_window;
    logic                  count_slip;

    assign lock_window = divided_count - lock_mark;
    assign count_slip  = lock_window < COUNT_BITS'(LOCK_COUNT - COUNT_TOLERANCE)
                         || lock_window > COUNT_BITS'(LOCK_COUNT + COUNT_TOLERANCE);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock           <= 1'b0;
            lol            <= 1'b0;
            window_low     <= '0;
            window_high    <= '0;
            window_count   <= '0;
            window_turns   <= '0;
            one_sign_count <= '0;
            lock_mark      <= '0;
            lock_cycle     <= '0;
            lock_marked    <= 1'b0;
        end else if (!enable || restart || manual_start || automatic_start) begin
            lock           <= 1'b0;
            lol            <= 1'b0;
            window_count   <= '0;
            one_sign_count <= '0;
            lock_cycle     <= '0;
            lock_marked    <= 1'b0;
        end else if (!settled) begin
            // A retreat clears settled, and lol raised on its edge must survive it. A sweep that ends at a
            // rail without a reversal is a drift beyond the fine range.
            if (sweep_end && near_rail) lol <= 1'b1;
            lock           <= 1'b0;
            window_count   <= '0;
            one_sign_count <= '0;
            lock_cycle     <= '0;
            lock_marked    <= 1'b0;
        end else begin
            if (monitor) begin
                // Lock window
                if (window_count == '0 || window_break) begin
                    window_low   <= fine;
                    window_high  <= fine;
                    window_turns <= '0;
                    window_count <= 6'd1;
                end else begin
                    window_low   <= low_next;
                    window_high  <= high_next;
                    window_turns <= turns_next;
                    // A full window short of its second reversal waits for it rather than starting again.
                    if (window_count != 6'(LOCK_CYCLES - 1) || turns_next == 2'(LOCK_TURNS))
                        window_count <= window_count + 1'b1;
                    if (window_count == 6'(LOCK_CYCLES - 1) && turns_next == 2'(LOCK_TURNS) && !lol && !retreat)
                        lock <= 1'b1;
                end

                // Loss of lock
                one_sign_count <= same_sign ? one_sign_count + 1'b1 : 8'd1;
                // A one-sign run before lock is a retreat, so the run rule is armed by lock.
                if (near_rail || (lock && same_sign && one_sign_count == 8'(ONE_SIGN_LIMIT - 1))) begin
                    lol  <= 1'b1;
                    lock <= 1'b0;
                end
            end

            // Divided clock count
            if (automatic_run) begin
                lock_cycle <= lock_cycle + 1'b1;
                if (lock_cycle == '0) begin
                    lock_mark   <= divided_count;
                    lock_marked <= 1'b1;
                    if (lock_marked && count_slip) begin
                        lol  <= 1'b1;
                        lock <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
