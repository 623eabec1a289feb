// PRBS7 checker on aligned words, locked on a received word and then free running.
module dq_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // level: held for the whole check
    input  logic [3:0]  words_log2,
    input  logic        word_valid,     // at most every other cycle
    input  logic [15:0] word_in,
    output logic        done,
    output logic [15:0] errors          // kept after start falls, cleared at the next lock
);

    import dq_pkg::*;

    localparam int SKIP = 4;

    // The word is taken into a register of its own first, as it comes through the lane selection.
    logic [15:0] word;
    logic        word_taken;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word       <= '0;
            word_taken <= 1'b0;
        end else begin
            word       <= word_in;
            word_taken <= word_valid;
        end
    end

    // A word's errors take four register steps: the differing bits, their count in two halves, the sum into the
    // five low bits of the error count, and the carry into its eleven high bits. Words come at most every other
    // cycle, so a step is free again before the next word reaches it. The word count takes its carry into its
    // high bits the same way.

    logic [6:0]  history;
    logic [2:0]  skipped;
    logic        locked, stopped;
    logic [15:0] expected, differ;
    logic [3:0]  count_low;
    logic [11:0] count_high;
    logic        count_carry;
    logic [15:0] last_count;
    logic        last_word;
    logic [3:0]  wrong_early, wrong_late;
    logic [4:0]  errors_low;
    logic [10:0] errors_high;
    logic        errors_carry, saturated;
    logic [3:0]  stage, stage_last;         // diffed, counted, added, carried

    assign expected   = prbs7_word(history);
    assign errors     = saturated ? 16'hffff : {errors_high, errors_low};
    assign last_count = 16'((17'd1 << words_log2) - 17'd1);
    assign last_word  = {count_high, count_low} == last_count;

    // The halves and their counts get signals of their own, because Icarus counts the ones of an expression
    // wrongly, and of some signals wrongly in a clocked block.
    logic [7:0] differ_early, differ_late;
    logic [3:0] count_early, count_late;
    logic [5:0] low_sum;

    assign differ_early = differ[7:0];
    assign differ_late  = differ[15:8];
    assign count_early  = 4'($countones(differ_early));
    assign count_late   = 4'($countones(differ_late));
    assign low_sum      = 6'(errors_low) + 6'(wrong_early) + 6'(wrong_late);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history      <= '0;
            skipped      <= '0;
            locked       <= 1'b0;
            stopped      <= 1'b0;
            differ       <= '0;
            count_low    <= '0;
            count_high   <= '0;
            count_carry  <= 1'b0;
            wrong_early  <= '0;
            wrong_late   <= '0;
            errors_low   <= '0;
            errors_high  <= '0;
            errors_carry <= 1'b0;
            saturated    <= 1'b0;
            stage        <= '0;
            stage_last   <= '0;
            done         <= 1'b0;
        end else begin
            stage      <= {stage[2:0], 1'b0};
            stage_last <= {stage_last[2:0], 1'b0};

            // WORD COUNT AND DIFFERING BITS
            count_high  <= count_high + 12'(count_carry);
            count_carry <= 1'b0;
            if (!start) begin
                skipped    <= '0;
                locked     <= 1'b0;
                stopped    <= 1'b0;
                count_low  <= '0;
                count_high <= '0;
                done       <= 1'b0;
            end else if (word_taken && !stopped) begin
                if (skipped != 3'(SKIP)) begin
                    skipped <= skipped + 3'd1;
                end else if (!locked) begin
                    history     <= word[15:9];
                    locked      <= 1'b1;
                    errors_low  <= '0;
                    errors_high <= '0;
                    saturated   <= 1'b0;
                end else begin
                    history                  <= expected[15:9];
                    differ                   <= word ^ expected;
                    stage[0]                 <= 1'b1;
                    stage_last[0]            <= last_word;
                    stopped                  <= last_word;
                    {count_carry, count_low} <= 5'(count_low) + 5'd1;
                end
            end

            // ERRORS IN THE WORD
            if (stage[0]) begin
                wrong_early <= count_early;
                wrong_late  <= count_late;
            end

            // ERROR COUNT, SATURATING AT ALL ONES
            errors_carry <= 1'b0;
            if (stage[1] && !saturated) {errors_carry, errors_low} <= low_sum;
            if (errors_carry) begin
                if (errors_high == 11'h7ff) saturated <= 1'b1;
                else                        errors_high <= errors_high + 11'd1;
            end

            if (start && stage[3] && stage_last[3]) done <= 1'b1;
        end
    end

endmodule
