// Reset synchroniser: asserts with rst_n at once and releases on the second rising edge after it

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {reset_n, meta} <= 2'b00;
        else
            {reset_n, meta} <= {meta, 1'b1};
endmodule
