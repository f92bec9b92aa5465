// ermlc band selection in the closed loop
`timescale 1ns / 1ps

module ermlc_afc_loop (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] channel,
    input  logic       fdiv,
    output logic [2:0] code,
    output logic       pre_en,
    output logic       busy,
    output logic       done,
    output logic       flag,
    output logic [9:0] count
);

    logic hold;

    ermlc_afc afc (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .auto    (1'b1),
        .start   (start),
        .channel (channel),
        .code_in (3'b000),
        .fdiv    (fdiv),
        .code    (code),
        .pre_en  (pre_en),
        .hold    (hold),
        .busy    (busy),
        .done    (done),
        .error   (flag)
    );

    // expose the trial count
    assign count = afc.count;

endmodule
