int edge_number = 0;
int failures    = 0;
int checks      = 0;

task automatic tick(input int count = 1);
    repeat (count) begin
        @(negedge clk_ref);
        edge_number++;
    end
endtask

task automatic check(input logic condition, input string name, input string detail = "");
    checks++;
    if (condition !== 1'b1) begin
        failures++;
        if (failures <= 40) $display("FAIL %s at edge %0d %s", name, edge_number, detail);
    end
endtask

task automatic report(input string name, input int failures_before);
    if (failures == failures_before) $display("PASS %s", name);
endtask

task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    sel = 1'b1; write = 1'b1; addr = address; wdata = data;
    tick();
    sel = 1'b0; write = 1'b0;
endtask

task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    sel = 1'b1; write = 1'b0; addr = address;
    tick();
    sel = 1'b0;
    data = rdata;
endtask

task automatic apply_reset();
    rst_n = 1'b0;
    tick(2);
    rst_n = 1'b1;
    tick();
endtask
