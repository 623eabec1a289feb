// Reset test: every output of the byte logic must be known after reset, with and without the read clock.
`timescale 1ns / 1ps
module tb_reset;

    logic         pclk = 1'b0, clk_rd = 1'b0, presetn = 1'b1, strobe_on = 1'b0;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0, zq_cmp = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0, rd_even = '0, rd_odd = '0, rd_err = '0;

    logic [31:0]  prdata;
    logic         pready, pslverr, word_clk, term_en_b, cal, done, stopped, zq_en_b;
    logic [127:0] rd_word;
    logic [15:0]  pattern_word;
    logic [5:0]   zq_code, term_code;
    logic [3:0]   cal_force, coarse;
    logic [4:0]   fine_even, fine_odd;
    logic [47:0]  vref, h1, amp;
    logic [239:0] trim;
    logic [55:0]  err_code;
    logic [31:0]  pole;

    always #5 pclk = ~pclk;
    always #2.5 if (strobe_on) clk_rd = ~clk_rd;

    dq_byte dut (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .clk_rd, .rd_even, .rd_odd, .rd_err, .word_clk, .rd_word, .pattern_word,
        .zq_cmp, .zq_code, .zq_en_b, .term_code, .term_en_b, .cal, .cal_force, .coarse, .fine_even, .fine_odd,
        .vref, .trim, .h1, .err_code, .amp, .pole, .done, .stopped
    );

    int unknown = 0;
    int checked = 0;

    // One count for each output, at its first unknown bit. A flag stands in for break, which Icarus 12 lacks.
    task automatic check(input string name, input logic [511:0] value, input int width);
        bit seen = 1'b0;
        checked++;
        for (int i = 0; i < width; i++) begin
            if (!seen && value[i] !== 1'b0 && value[i] !== 1'b1) begin
                seen = 1'b1;
                unknown++;
                $display("unknown output %s[%0d] = %b at %0t", name, i, value[i], $time);
            end
        end
    endtask

    task automatic check_all();
        check("prdata", 512'(prdata), 32);
        check("pready", 512'(pready), 1);
        check("pslverr", 512'(pslverr), 1);
        check("word_clk", 512'(word_clk), 1);
        check("rd_word", 512'(rd_word), 128);
        check("pattern_word", 512'(pattern_word), 16);
        check("zq_code", 512'(zq_code), 6);
        check("zq_en_b", 512'(zq_en_b), 1);
        check("term_code", 512'(term_code), 6);
        check("term_en_b", 512'(term_en_b), 1);
        check("cal", 512'(cal), 1);
        check("cal_force", 512'(cal_force), 4);
        check("coarse", 512'(coarse), 4);
        check("fine_even", 512'(fine_even), 5);
        check("fine_odd", 512'(fine_odd), 5);
        check("vref", 512'(vref), 48);
        check("trim", 512'(trim), 240);
        check("h1", 512'(h1), 48);
        check("err_code", 512'(err_code), 56);
        check("amp", 512'(amp), 48);
        check("pole", 512'(pole), 32);
        check("done", 512'(done), 1);
        check("stopped", 512'(stopped), 1);
    endtask

    initial begin
        // RESET WITHOUT THE READ CLOCK
        // Reset falls after time 0, so the flops' asynchronous reset sees its edge.
        #1 presetn = 1'b0;
        #1 check_all();
        repeat (4) @(posedge pclk);
        presetn = 1'b1;
        repeat (20) @(posedge pclk);
        check_all();

        // RESET AGAIN WITH THE READ CLOCK RUNNING
        strobe_on = 1'b1;
        presetn = 1'b0;
        repeat (4) @(posedge pclk);
        check_all();
        presetn = 1'b1;
        repeat (20) @(posedge pclk);
        check_all();

        $display("reset_checks = %0d", checked);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
