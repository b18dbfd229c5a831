module latch_case (
    input  logic gate,
    input  logic data,
    output logic held
);
    always_latch if (gate) held = data;
endmodule
