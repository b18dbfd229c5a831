module clean_case (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       data,
    output logic [1:0] pair
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pair <= '0;
        else        pair <= {pair[0], data};
endmodule
