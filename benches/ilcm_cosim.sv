// Wrapper that runs ilcm_ctrl inside ngspice through d_cosim.
`timescale 1ns / 1ps

`ifndef COARSE_PRESET
`define COARSE_PRESET 32
`endif
`ifndef FINE_PRESET
`define FINE_PRESET 512
`endif
`ifndef RATIO
`define RATIO 16
`endif

// One input and one output vector, because Verilator reorders ports. d_cosim lists the most
// significant bit first, so the deck writes [early div_clk clk_ref] and the outputs from
// cal_fail down to coarse0.
//   din[0]       clk_ref
//   din[1]       div_clk
//   din[2]       early
//   dout[5:0]    coarse
//   dout[15:6]   fine
//   dout[20:16]  ratio
//   dout[21]     inj_en
//   dout[22]     div_sync
//   dout[23]     lock
//   dout[24]     lol
//   dout[25]     cal_fail
module ilcm_cosim (
    input  logic [2:0]  din,
    output logic [25:0] dout
);

    logic clk_ref;
    logic div_clk;
    logic early;

    assign clk_ref = din[0];
    assign div_clk = din[1];
    assign early   = din[2];

    // RESET AND START
    // clk_ref must be low at time 0. rst_n is held low over rising edges 1 and 2 and the control
    // write (enable, start, manual) is captured on edge 3, so inj_en rises on edge 4 and div_sync
    // is high from edge 12 to edge 13.
    localparam logic [15:0] START_WORD = {9'b0, 3'd5, 1'b0, 1'b1, 1'b1, 1'b1};  // gear limit 5, manual, start, enable

    logic [1:0] edge_count = 2'd0;
    logic       rst_n;
    logic       start_write;

    always_ff @(posedge clk_ref)
        if (edge_count != 2'd3) edge_count <= edge_count + 1'b1;

    // Delay rst_n by 1 ps because a reset that is already low when the controller's processes
    // start gives them no negedge in Icarus, and the outputs would stay unknown until edge 1.
    assign #1ps rst_n  = edge_count >= 2'd2;
    assign start_write = edge_count == 2'd2;

    // CONTROLLER
    logic [15:0] rdata;
    logic [5:0]  coarse;
    logic [9:0]  fine;
    logic [4:0]  ratio;
    logic        inj_en;
    logic        div_sync;
    logic        lock;
    logic        lol;
    logic        cal_fail;

    ilcm_ctrl #(
        .COARSE_RESET (`COARSE_PRESET),
        .FINE_RESET   (`FINE_PRESET),
        .RATIO_RESET  (`RATIO)
    ) controller (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .div_clk  (div_clk),
        .early    (early),
        .sel      (start_write),
        .write    (start_write),
        .addr     (4'h0),
        .wdata    (START_WORD),
        .rdata    (rdata),
        .coarse   (coarse),
        .fine     (fine),
        .ratio    (ratio),
        .inj_en   (inj_en),
        .div_sync (div_sync),
        .lock     (lock),
        .lol      (lol),
        .cal_fail (cal_fail)
    );

    assign dout = {cal_fail, lol, lock, div_sync, inj_en, ratio, fine, coarse};

endmodule
