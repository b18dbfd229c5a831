// Behavioural model of the divider for the settling run, with the clock-to-output of the transistor divider.
`timescale 1ns / 1ps

`ifndef DIVIDER_TCQ_PS
`define DIVIDER_TCQ_PS 54
`endif

module divider_model (
    input  logic       crossing,   // N3 rising over N2
    input  logic       sync,
    input  logic [4:0] ratio,
    output logic       divclk,
    output logic       divclkb
);

    logic [4:0] count = 5'd0;
    logic       waiting = 1'b1;    // held by SYNC, edge 0 not yet seen
    logic       counted = 1'b0;    // edge N reached
    logic       high = 1'b0;

    // RELOAD AND COUNT
    // As in the transistor divider, SYNC clears the count and the first crossing after it falls is edge 0.
    // DIVCLK first rises on edge N and is high for N/2 crossings, rounded down.
    always @(posedge crossing) begin
        if (sync || ^ratio === 1'bx) begin
            waiting <= 1'b1;
            counted <= 1'b0;
            count   <= 5'd0;
        end else if (waiting) begin
            waiting <= 1'b0;
            count   <= 5'd0;
        end else if (count == ratio - 5'd1) begin
            counted <= 1'b1;
            count   <= 5'd0;
        end else begin
            count <= count + 5'd1;
        end
    end

    always @(count or counted)
        high = counted && count < ratio / 2;

    // OUTPUT
    always @(high) begin
        divclk  <= #(`DIVIDER_TCQ_PS * 1ps) high;
        divclkb <= #(`DIVIDER_TCQ_PS * 1ps) !high;
    end

endmodule
