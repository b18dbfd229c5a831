// Fine-code staircase to the whole core's detector balance, then the sign-check steps, for the run from lock.
`timescale 1ns / 1ps

`ifndef FINE_START
`define FINE_START 512
`endif
`ifndef STEP_LSB
`define STEP_LSB 10
`endif
`ifndef SEARCH_LIMIT
`define SEARCH_LIMIT 24
`endif
`ifndef START_CYCLES
`define START_CYCLES 2
`endif
`ifndef HOLD_CYCLES
`define HOLD_CYCLES 5
`endif
`ifndef STEP_CYCLES
`define STEP_CYCLES 4
`endif
`ifndef ARM_NS
`define ARM_NS 1.0
`endif

// din[0] REFB, din[1] EARLY. d_cosim lists the most significant bit first.
// dout[9:0] fine code, dout[12:10] stage, dout[13] finished.
module balance_search (
    input  logic [1:0]  din,
    output logic [13:0] dout
);

    localparam logic [2:0] START  = 3'd0,
                           SEARCH = 3'd1,
                           HOLD   = 3'd2,
                           UP     = 3'd3,
                           DOWN   = 3'd4,
                           DONE   = 3'd5,
                           FAILED = 3'd6;

    logic refb;
    logic early;

    assign refb  = din[0];
    assign early = din[1];

    // STAIRCASE
    // REFB rises just after each reference edge, when EARLY still holds the decision on the edge before,
    // and the new code holds for the cycle that the edge starts. A start-up glitch on REFB is ignored
    // by arming the controller shortly before the first reference edge. An early ring is too fast and
    // needs a higher code.
    logic [2:0]  stage    = START;
    logic [9:0]  fine     = `FINE_START;
    logic [9:0]  balance  = `FINE_START;
    logic [9:0]  reversal = `FINE_START;
    logic [7:0]  cycles   = 8'd0;
    logic        last     = 1'b0;
    logic        reversed = 1'b0;

    function automatic logic [9:0] toward(input logic [9:0] code, input logic up);
        if (up) return code == 10'd1023 ? code : code + 10'd1;
        return code == 10'd0 ? code : code - 10'd1;
    endfunction

    always @(posedge refb) if ($realtime >= `ARM_NS) begin
        cycles <= cycles + 8'd1;
        case (stage)
            START: if (cycles == `START_CYCLES) begin
                last   <= early;
                fine   <= toward(fine, early);
                stage  <= SEARCH;
                cycles <= 8'd0;
            end

            SEARCH: if (early != last && reversed) begin
                // the mean of the two codes at which the call reversed, rounded up
                balance <= 10'((11'(reversal) + 11'(fine) + 11'd1) >> 1);
                fine    <= 10'((11'(reversal) + 11'(fine) + 11'd1) >> 1);
                stage   <= HOLD;
                cycles  <= 8'd0;
            end else begin
                if (early != last) begin
                    reversal <= fine;
                    reversed <= 1'b1;
                end
                last <= early;
                fine <= toward(fine, early);
                if (cycles == `SEARCH_LIMIT - 1) stage <= FAILED;
            end

            HOLD: if (cycles == `HOLD_CYCLES - 1) begin
                fine   <= balance + 10'(`STEP_LSB);
                stage  <= UP;
                cycles <= 8'd0;
            end

            UP: if (cycles == `STEP_CYCLES - 1) begin
                fine   <= balance - 10'(`STEP_LSB);
                stage  <= DOWN;
                cycles <= 8'd0;
            end

            DOWN: if (cycles == `STEP_CYCLES - 1) stage <= DONE;

            default: ;
        endcase
    end

    assign dout = {stage == DONE || stage == FAILED, stage, fine};

endmodule
