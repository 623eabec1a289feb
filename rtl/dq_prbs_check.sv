// PRBS7 checker on the aligned words of one lane, locked on a received word and then free running.
module dq_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // level: held for the whole check
    input  logic [3:0]  words_log2,
    input  logic        word_valid,
    input  logic [15:0] word,
    output logic        done,
    output logic [15:0] errors
);

    import dq_pkg::*;

    localparam int SKIP = 4;

    logic [6:0]  history;
    logic [16:0] count;
    logic [2:0]  skipped;
    logic        locked;
    logic [15:0] expected, differ;
    logic [4:0]  wrong;
    logic        counted;               // wrong holds the last word's errors

    // The differences get a signal of their own, because Icarus counts the ones of an expression wrongly.
    assign expected = prbs7_word(history);
    assign differ   = word ^ expected;

    // The errors of a word are counted in one cycle and added in the next, which comes before the next word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            count   <= '0;
            skipped <= '0;
            locked  <= 1'b0;
            done    <= 1'b0;
            errors  <= '0;
            wrong   <= '0;
            counted <= 1'b0;
        end else begin
            counted <= 1'b0;
            if (!start) begin
                count   <= '0;
                skipped <= '0;
                locked  <= 1'b0;
                done    <= 1'b0;
            end else if (word_valid && !done) begin
                if (skipped != 3'(SKIP)) begin
                    skipped <= skipped + 3'd1;
                end else if (!locked) begin
                    history <= word[15:9];
                    locked  <= 1'b1;
                    errors  <= '0;
                end else begin
                    history <= expected[15:9];
                    wrong   <= 5'($countones(differ));
                    counted <= 1'b1;
                    count   <= count + 17'd1;
                end
            end
            if (counted) begin
                errors <= (errors > 16'hffff - 16'(wrong)) ? 16'hffff : errors + 16'(wrong);
                done   <= count == (17'd1 << words_log2);
            end
        end
    end

endmodule
