module overflow_case (
    input  logic       data,
    output logic [3:0] value
);
    assign value = data ? 4'hFF : 4'h0;
endmodule
