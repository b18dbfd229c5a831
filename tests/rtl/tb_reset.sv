// Reset test of ilcm_ctrl that fails on any unknown output.
`timescale 1ns / 1ps

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        div_clk = 1'b0;
    logic        early   = 1'b0;
    logic        sel     = 1'b0;
    logic        write   = 1'b0;
    logic [3:0]  addr    = 4'h0;
    logic [15:0] wdata   = 16'h0000;

    always #2 clk_ref = !clk_ref;
    always #3 div_clk = !div_clk;

    // DEVICES UNDER TEST
    // The second copy runs with other reset parameters to show that the outputs follow them.
    logic [15:0] rdata          [2];
    logic [5:0]  coarse         [2];
    logic [9:0]  fine           [2];
    logic [4:0]  ratio          [2];
    logic        inj_en         [2];
    logic        div_sync       [2];
    logic        lock           [2];
    logic        lol            [2];
    logic        cal_fail       [2];

    ilcm_ctrl standard (
        .clk_ref, .rst_n, .div_clk, .early, .sel, .write, .addr, .wdata,
        .rdata (rdata[0]), .coarse (coarse[0]), .fine (fine[0]), .ratio (ratio[0]),
        .inj_en (inj_en[0]), .div_sync (div_sync[0]), .lock (lock[0]), .lol (lol[0]),
        .cal_fail (cal_fail[0])
    );

    ilcm_ctrl #(.COARSE_RESET(41), .FINE_RESET(300), .RATIO_RESET(13)) preset (
        .clk_ref, .rst_n, .div_clk, .early, .sel, .write, .addr, .wdata,
        .rdata (rdata[1]), .coarse (coarse[1]), .fine (fine[1]), .ratio (ratio[1]),
        .inj_en (inj_en[1]), .div_sync (div_sync[1]), .lock (lock[1]), .lol (lol[1]),
        .cal_fail (cal_fail[1])
    );

    // CHECKS
    int failures = 0;
    int checks   = 0;

    function automatic logic [46:0] outputs(input int unit);
        return {rdata[unit], coarse[unit], fine[unit], ratio[unit], inj_en[unit], div_sync[unit],
                lock[unit], lol[unit], cal_fail[unit]};
    endfunction

    task automatic expect_known(input string when);
        for (int unit = 0; unit < 2; unit++) begin
            checks++;
            // The reduction is used instead of $isunknown, which reports known concatenations
            // as unknown in Icarus 13.
            if (^outputs(unit) === 1'bx) begin
                failures++;
                $display("FAIL tb_reset: unknown output on unit %0d %s: %b", unit, when, outputs(unit));
            end
        end
    endtask

    task automatic expect_reset_values(input string when);
        logic [46:0] expected [2];
        expected[0] = {16'h0, 6'd32, 10'd512, 5'd16, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
        expected[1] = {16'h0, 6'd41, 10'd300, 5'd13, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
        for (int unit = 0; unit < 2; unit++) begin
            checks++;
            if (outputs(unit) !== expected[unit]) begin
                failures++;
                $display("FAIL tb_reset: unit %0d %s: %b, expected %b", unit, when, outputs(unit),
                         expected[unit]);
            end
        end
    endtask

    // Outputs are checked on every falling edge once the first reset has been applied.
    logic watching = 1'b0;
    always @(negedge clk_ref) if (watching) expect_known("at a falling edge");

    task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
        sel = 1'b1; write = 1'b1; addr = address; wdata = data;
        @(negedge clk_ref);
        sel = 1'b0; write = 1'b0;
    endtask

    task automatic bus_read(input logic [3:0] address);
        sel = 1'b1; write = 1'b0; addr = address;
        @(negedge clk_ref);
        sel = 1'b0;
    endtask

    initial begin
        // ASYNCHRONOUS ASSERTION
        // Reset falls between clock edges, so only the asynchronous path can define the outputs.
        #5.3 rst_n = 1'b0;
        #0.1;
        watching = 1'b1;
        expect_known("0.1 ns after rst_n fell, before any clock edge");
        expect_reset_values("0.1 ns after rst_n fell");

        repeat (3) @(negedge clk_ref);
        expect_reset_values("while rst_n is low");

        // RELEASE WITH AN IDLE BUS
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk_ref);
            early = !early;
        end
        expect_reset_values("20 cycles after release with an idle bus");

        // EVERY ADDRESS READ
        for (int address = 0; address < 16; address++) bus_read(4'(address));
        expect_known("after reading every address");

        // RESET IN THE MIDDLE OF A SEQUENCE
        bus_write(4'h0, 16'h0057);
        repeat (40) @(negedge clk_ref);
        checks++;
        if (inj_en[0] !== 1'b1 || inj_en[1] !== 1'b1) begin
            failures++;
            $display("FAIL tb_reset: the manual sequence did not start before the second reset");
        end
        #1.1 rst_n = 1'b0;
        #0.1;
        expect_reset_values("0.1 ns after rst_n fell during tracking");
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (10) @(negedge clk_ref);
        expect_reset_values("10 cycles after the second release");

        if (failures == 0) begin
            $display("PASS tb_reset: %0d checks, every output known and at its reset value", checks);
            $finish;
        end
        $fatal(1, "tb_reset: %0d of %0d checks failed", failures, checks);
    end

endmodule
