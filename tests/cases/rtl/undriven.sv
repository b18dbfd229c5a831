module undriven_case (
    input  logic       data,
    output logic       copy,
    output logic [1:0] pair
);
    assign copy    = data;
    assign pair[0] = data;
endmodule
