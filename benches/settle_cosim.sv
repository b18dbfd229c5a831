// Controller and behavioural divider in one d_cosim image for the settling run.
`timescale 1ns / 1ps

// din[0] clk_ref (REFB), din[1] the ring crossing, din[2] early.
// dout[25:0] as ilcm_cosim, dout[26] divclk, dout[27] divclkb.
module settle_cosim (
    input  logic [2:0]  din,
    output logic [27:0] dout
);

    logic divclk;
    logic divclkb;
    logic [25:0] control;

    ilcm_cosim controller (
        .din  ({din[2], divclk, din[0]}),
        .dout (control)
    );

    divider_model divider (
        .crossing (din[1]),
        .sync    (control[22]),
        .ratio   (control[20:16]),
        .divclk  (divclk),
        .divclkb (divclkb)
    );

    assign dout = {divclkb, divclk, control};

endmodule
