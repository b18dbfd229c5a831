// Test of the loop bench's staircase controller against a linear injection-locked plant.
`timescale 1ns / 1ps

module tb_balance_search;

    localparam int START_CODE = 500;
    localparam int STEP       = 17;

    logic        refb  = 1'b1;
    logic        early = 1'b0;
    logic [13:0] dout;

    balance_search #() controller (.din({early, refb}), .dout(dout));

    int failures = 0;

    task automatic check(input logic condition, input string detail);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s", detail);
        end
    endtask

    // PLANT
    // The phase after each pulse keeps (1 - beta) of the phase before it, which gains the drift of the
    // code in hand. The detector calls early when the phase after the pulse lies ahead of zero.
    real         phase;
    int          held;
    int          cycles;
    logic [2:0]  stages [64];
    logic        calls  [64];

    task automatic search(input real balance);
        real beta, lsb_ps;
        int code;
        beta = 0.46;
        lsb_ps = 0.23;
        phase = 0.0;
        cycles = 0;
        held = -1;
        while (!dout[13] && cycles < 64) begin
            // REFB rises while EARLY still holds the decision on the edge before
            code = dout[9:0];
            #2 refb = 1'b1;
            #0.1;
            stages[cycles] = dout[12:10];
            if (dout[12:10] == 3'd2 && held < 0) held = dout[9:0];

            // the pulse on this edge, after a cycle at the old code, and the detector's decision on it
            phase = (1.0 - beta) * (phase + lsb_ps * (real'(code) - balance));
            early = phase < 0.0;
            calls[cycles] = early;
            cycles++;
            #1.9 refb = 1'b0;
        end
    endtask

    int          hold_count;
    int          up_count;
    int          down_count;

    initial begin
        #1 refb = 1'b0;

        // balance 6.7 LSB below the start, as at ff
        search(493.3);
        check(held >= 493 && held <= 494, $sformatf("held %0d, more than 1 LSB from a balance at 493.3", held));
        check(dout[12:10] == 3'd5, $sformatf("ended in stage %0d", dout[12:10]));
        hold_count = 0; up_count = 0; down_count = 0;
        for (int k = 0; k < cycles; k++) begin
            hold_count += stages[k] == 3'd2;
            up_count   += stages[k] == 3'd3;
            down_count += stages[k] == 3'd4;
        end
        check(hold_count == 5 && up_count == 4 && down_count == 4,
              $sformatf("stage lengths %0d %0d %0d after the search", hold_count, up_count, down_count));
        check(!calls[cycles - 5] && !calls[cycles - 6], "the step up left the detector calling early");
        check(calls[cycles - 1] && calls[cycles - 2], "the step down left the detector calling late");
        check(dout[9:0] == held - STEP, $sformatf("ended on %0d, not the balance less the step", dout[9:0]));

        if (failures == 0) $display("PASS tb_balance_search: held %0d after %0d cycles", held, cycles);
        $finish;
    end

endmodule
