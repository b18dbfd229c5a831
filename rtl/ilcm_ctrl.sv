// Sequencer, bang-bang tracking loop and registers of the injection-locked clock multiplier.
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

    // SEQUENCE TIMING
    localparam int SYNC_DELAY  = 16;       // inj_en to div_sync, in clk_ref cycles
    localparam int HOLD_CYCLES = 3;        // div_sync fall to first accumulator step

    // TRACKING LOOP
    localparam int FRACTION_BITS  = 5;
    localparam int GEAR_TOP       = 5;
    localparam int GEAR0_MINIMUM  = 16;
    localparam int GEAR0_MAXIMUM  = 64;
    localparam int GEAR_DWELL     = 8;
    localparam int LOCK_CYCLES    = 64;
    localparam int LOCK_SPAN      = 4;     // largest fine max minus min inside a lock window
    localparam int RAIL_MARGIN    = 8;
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
        TRACK
    } state_t;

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

    logic                        early_decision;
    logic                        early_last;
    logic                        decision_seen;
    logic [ACCUMULATOR_BITS-1:0] accumulator;
    logic [2:0]                  gear;
    logic [5:0]                  gear_count;
    logic                        settled;

    logic [9:0] window_low;
    logic [9:0] window_high;
    logic [5:0] window_count;
    logic       window_early;
    logic       window_late;
    logic [7:0] one_sign_count;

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
                ADDR_STATUS:        rdata <= {5'b0, gear, 3'b0, ratio_error, inj_en, cal_fail, lol, lock};
                ADDR_FINE:          rdata <= {6'b0, fine};
                ADDR_COARSE:        rdata <= {10'b0, coarse};
                default:            rdata <= '0;
            endcase
        end
    end

    // SEQUENCER
    logic manual_start;
    assign manual_start = start_request && enable && manual;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            sequence_count <= '0;
            inj_en         <= 1'b0;
            div_sync       <= 1'b0;
            coarse         <= 6'(COARSE_RESET);
            ratio          <= 5'(RATIO_RESET);
        end else if (!enable || restart) begin
            state    <= IDLE;
            inj_en   <= 1'b0;
            div_sync <= 1'b0;
        end else if (manual_start) begin
            state          <= INJECT;
            sequence_count <= '0;
            inj_en         <= 1'b1;
            div_sync       <= 1'b0;
            coarse         <= coarse_preset;
            ratio          <= ratio_setting;
        end else begin
            case (state)
                IDLE: ;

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

                TRACK: ;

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
    logic                        advance;
    logic                        reversal;
    logic [ACCUMULATOR_BITS-1:0] step;
    logic [ACCUMULATOR_BITS:0]   raised;
    logic [ACCUMULATOR_BITS-1:0] accumulator_next;
    logic                        leave_gear;

    assign advance  = state == TRACK && enable && !restart && !freeze;
    assign reversal = decision_seen && early_decision != early_last;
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
        end else if (manual_start) begin
            accumulator   <= {fine_preset, FRACTION_HALF};
            decision_seen <= 1'b0;
            gear          <= '0;
            gear_count    <= '0;
            settled       <= 1'b0;
        end else if (advance) begin
            accumulator   <= accumulator_next;
            early_last    <= early_decision;
            decision_seen <= 1'b1;

            // Gear schedule
            if (settled) begin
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
    logic       same_sign;

    assign monitor      = advance && settled;
    assign low_next     = fine < window_low  ? fine : window_low;
    assign high_next    = fine > window_high ? fine : window_high;
    assign window_break = high_next - low_next > 10'(LOCK_SPAN);
    assign near_rail    = fine < 10'(RAIL_MARGIN) || fine > 10'(1023 - RAIL_MARGIN);
    assign same_sign    = one_sign_count != '0 && early_decision == early_last;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock           <= 1'b0;
            lol            <= 1'b0;
            window_low     <= '0;
            window_high    <= '0;
            window_count   <= '0;
            window_early   <= 1'b0;
            window_late    <= 1'b0;
            one_sign_count <= '0;
        end else if (!enable || restart || manual_start || !settled) begin
            lock           <= 1'b0;
            lol            <= 1'b0;
            window_count   <= '0;
            one_sign_count <= '0;
        end else if (monitor) begin
            // Lock window
            if (window_count == '0 || window_break) begin
                window_low   <= fine;
                window_high  <= fine;
                window_early <= early_decision;
                window_late  <= !early_decision;
                window_count <= 6'd1;
            end else begin
                window_low   <= low_next;
                window_high  <= high_next;
                window_early <= window_early || early_decision;
                window_late  <= window_late || !early_decision;
                window_count <= window_count + 1'b1;
                if (window_count == 6'(LOCK_CYCLES - 1)
                        && (window_early || early_decision) && (window_late || !early_decision)
                        && !lol)
                    lock <= 1'b1;
            end

            // Loss of lock
            one_sign_count <= same_sign ? one_sign_count + 1'b1 : 8'd1;
            if (near_rail || (same_sign && one_sign_count == 8'(ONE_SIGN_LIMIT - 1))) begin
                lol  <= 1'b1;
                lock <= 1'b0;
            end
        end
    end

    // NOT BUILT YET
    // The frame calibration that drives cal_fail and the coarse search that counts div_clk are
    // not part of this revision, so cal_fail is tied low and div_clk is unused.
    assign cal_fail = 1'b0;

endmodule
