// ============================================================================
// dabram_wrap.sv  macro with its self-test controller
// ============================================================================
`timescale 1ns / 1ps

module dabram_wrap (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_START,
    output logic        TEST_DONE,
    output logic        TEST_PASS,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        REN,
    input  logic        WEN,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_ren;
    logic        mem_wen;
    logic [15:0] mem_q;

    dabram_bist bist (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .TEST_START (TEST_START),
        .TEST_DONE  (TEST_DONE),
        .TEST_PASS  (TEST_PASS),
        .A          (A),
        .D          (D),
        .REN        (REN),
        .WEN        (WEN),
        .Q          (Q),
        .MEM_A      (mem_a),
        .MEM_D      (mem_d),
        .MEM_REN    (mem_ren),
        .MEM_WEN    (mem_wen),
        .MEM_Q      (mem_q)
    );

    dabram macro (
        .CLK  (CLK),
        .A    (mem_a),
        .D    (mem_d),
        .REN  (mem_ren),
        .WEN  (mem_wen),
        .TRIM (TRIM),
        .Q    (mem_q)
    );

endmodule
