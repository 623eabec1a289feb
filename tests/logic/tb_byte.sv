// Testbench top of the cocotb bench: clocks, the codes to the slices gathered on one bus, and a vote engine of its own.
`timescale 1ns / 1ps
module tb_byte (
    input  logic         strobe_on,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    input  logic         presetn,
    input  logic [31:0]  rd_even,
    input  logic [31:0]  rd_odd,
    input  logic [31:0]  rd_err,
    input  logic         zq_cmp,
    output logic [31:0]  prdata,
    output logic [127:0] rd_word,
    output logic         word_clk,
    output logic [15:0]  pattern_word,
    output logic [5:0]   zq_code,
    output logic         zq_en_b,
    output logic [491:0] codes,
    output logic         done,
    output logic         stopped,

    // VOTE ENGINE UNDER TEST
    input  logic         vote_clk,
    input  logic         vote_rst_n,
    input  logic         vote_load,
    input  logic [6:0]   vote_load_code,
    input  logic [3:0]   vote_load_size,
    input  logic [3:0]   vote_load_longest,
    input  logic [3:0]   vote_load_step,
    input  logic         vote_load_halve,
    input  logic         vote_load_grow,
    input  logic         vote_freeze,
    input  logic [3:0]   vote_valid,
    input  logic [3:0]   vote_up,
    input  logic [3:0]   vote_zero,
    output logic [6:0]   vote_code,
    output logic         vote_moved,
    output logic [1:0]   vote_still,
    output logic [1:0]   vote_still_longest,
    output logic [1:0]   vote_reversals,
    output logic [3:0]   vote_step,
    output logic [3:0]   vote_size,
    output logic         vote_frozen
);

    logic pclk = 1'b0;
    logic clk_rd = 1'b0;

    // CLOCKS
    // The read clock stops with the strobe.
    always #5 pclk = ~pclk;
    always #2.5 if (strobe_on) clk_rd = ~clk_rd;

    logic        pready, pslverr, term_en_b, cal;
    logic [5:0]  term_code;
    logic [3:0]  cal_force, coarse;
    logic [4:0]  fine_even, fine_odd;
    logic [47:0] vref, h1, amp;
    logic [239:0] trim;
    logic [55:0] err_code;
    logic [31:0] pole;

    dq_byte dut (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .clk_rd, .rd_even, .rd_odd, .rd_err, .word_clk, .rd_word, .pattern_word,
        .zq_cmp, .zq_code, .zq_en_b, .term_code, .term_en_b, .cal, .cal_force, .coarse, .fine_even, .fine_odd,
        .vref, .trim, .h1, .err_code, .amp, .pole, .done, .stopped
    );

    // CODES BUS, FROM BIT 0
    // cal, term_en_b, cal_force[4], coarse[4], fine_even[5], fine_odd[5], vref[48], trim[240], h1[48],
    // err_code[56], amp[48], pole[32]
    assign codes = {pole, amp, err_code, h1, trim, vref, fine_odd, fine_even, coarse, cal_force, term_en_b, cal};

    // VOTE ENGINE
    // The vote cases drive it alone, so that one Verilator build serves every case.
    dq_vote vote (
        .clk(vote_clk), .rst_n(vote_rst_n), .load(vote_load), .load_code(vote_load_code), .load_size(vote_load_size),
        .load_longest(vote_load_longest), .load_step(vote_load_step), .load_halve(vote_load_halve),
        .load_grow(vote_load_grow), .freeze(vote_freeze), .valid(vote_valid), .up(vote_up), .zero(vote_zero),
        .code(vote_code), .moved(vote_moved), .still(vote_still), .still_longest(vote_still_longest),
        .reversals(vote_reversals), .step(vote_step), .size(vote_size), .frozen(vote_frozen)
    );

endmodule
