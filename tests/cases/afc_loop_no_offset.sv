module ermlc_afc #(
    parameter int SETTLE_CYCLES = 16,
    parameter int WINDOW_CYCLES = 64,
    parameter int TIMEOUT_CYCLES = 8
) (
    input  logic       clk_ref,
    input  logic [5:0] channel
);

    logic [11:0] target;

    always_ff @(posedge clk_ref)
        target <= 12'd1201 + {6'd0, channel};

endmodule
