// Sign-sign code update with a dead zone, blocks that double on reversal (and optionally on a still block) and an
// optional halving step, which halves on a reversal or on a still block.
module dq_vote #(
    parameter int              BITS = 7,
    parameter logic [BITS-1:0] TOP = '1
) (
    input  logic            clk,
    input  logic            rst_n,

    // LOAD AND HOLD
    input  logic            load,
    input  logic [BITS-1:0] load_code,
    input  logic [3:0]      load_size,      // log2 of the first block
    input  logic [3:0]      load_longest,   // log2 of the longest block
    input  logic [3:0]      load_step,
    input  logic            load_halve,
    input  logic            load_grow,      // a block inside the dead zone doubles the block too
    input  logic            freeze,

    // VOTES OF ONE WORD, IN TIME ORDER
    input  logic [3:0]      valid,
    input  logic [3:0]      up,             // +1 when set, -1 when clear
    input  logic [3:0]      zero,           // counts as a vote of 0

    output logic [BITS-1:0] code,
    output logic            moved,
    output logic [1:0]      still,
    output logic [1:0]      still_longest,  // blocks in a row inside the dead zone at the longest block, saturating
    output logic [1:0]      reversals,      // reversals at the longest block, saturating
    output logic [3:0]      step,
    output logic [3:0]      size,
    output logic            frozen
);

    // A block's sum of N votes is kept as the tally C = 2 ups + zeros, so that the sum is C - N and the dead zone
    // becomes two bounds on C for each block size. The count of votes and the tally are each split into three low
    // bits and a high part, and the carry out of the low bits reaches the high part a cycle later, so no long carry
    // chain runs in one cycle. Blocks are whole multiples of eight votes, so a block ends in the word whose votes
    // wrap the low count while the high count stands at the block's last eighth. A word brings at most four votes,
    // so the low count never wraps while its carry is pending.
    //
    // A word's votes are registered on arrival. After its last vote a block goes through three registered steps:
    // the dead-zone test, the decision (step, block size, reversals) and the code. A block holds at least 16
    // votes, so the next block can't end before the decision has set its size, and the code has moved before the
    // next decision.

    logic [3:0] longest;
    logic       halve;
    logic       grow;

    // COUNT AND TALLY OF THE BLOCK UNDER WAY
    logic [2:0] count_low;
    logic [5:0] count_high;
    logic       count_carry;
    logic [2:0] tally_low;
    logic [7:0] tally_high;
    logic       tally_carry;

    // PREFIX COUNTS AND TALLIES OF THIS WORD
    // Registered as the word comes in, with the votes that would complete the low count of eight (need, one-hot
    // for one to four) kept beside the count.
    logic [3:0] word_valid;
    logic [2:0] prefix_count [4];
    logic [3:0] prefix_tally [4];
    logic [3:0] need;

    // Votes are counted even while the engine is frozen, because gating them put the freeze at the head of the
    // slowest clk_rd path. A frozen engine makes no decision, and its counts are cleared at the next load. The
    // engine is loaded only while no votes come.
    logic [3:0] accepted;
    logic       halted;

    assign halted   = freeze || frozen;
    assign accepted = valid;

    always_ff @(posedge clk or negedge rst_n) begin
        logic [2:0] counted;
        logic [3:0] tallied;
        if (!rst_n) begin
            word_valid <= '0;
            for (int i = 0; i < 4; i++) begin
                prefix_count[i] <= '0;
                prefix_tally[i] <= '0;
            end
        end else begin
            counted = '0;
            tallied = '0;
            for (int i = 0; i < 4; i++) begin
                if (accepted[i]) begin
                    counted = counted + 3'd1;
                    if (zero[i])    tallied = tallied + 4'd1;
                    else if (up[i]) tallied = tallied + 4'd2;
                end
                prefix_count[i] <= counted;
                prefix_tally[i] <= tallied;
            end
            word_valid <= accepted;
        end
    end

    // One-hot: bit k - 1 is set when k more votes complete the low count.
    function automatic logic [3:0] needed(input logic [2:0] low);
        return low[2] ? 4'b1000 >> low[1:0] : 4'b0000;
    endfunction

    // END OF THE BLOCK
    // The last eighth follows the block size a cycle late. The size changes at a decision, and the block under
    // way can end no sooner than two cycles after.
    logic [5:0] last_high;              // the high count in a block's last eighth

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) last_high <= '0;
        else        last_high <= 6'((7'd1 << (size - 4'd3)) - 7'd1);
    end

    logic [3:0] total;
    logic       last_eighth, boundary;
    logic [3:0] closing;
    logic [4:0] low_total, closing_low;
    logic [3:0] opening_tally;

    always_comb begin
        total       = {1'b0, count_low} + {1'b0, prefix_count[3]};
        last_eighth = count_high == last_high;
        for (int i = 0; i < 4; i++) closing[i] = word_valid[i] && need[prefix_count[i][1:0] - 2'd1];
        boundary      = |closing && last_eighth;
        low_total     = 5'(tally_low) + 5'(prefix_tally[3]);
        closing_low   = 5'(tally_low);
        opening_tally = '0;
        for (int i = 0; i < 4; i++) begin
            if (closing[i]) begin
                closing_low   = 5'(tally_low) + 5'(prefix_tally[i]);
                opening_tally = prefix_tally[3] - prefix_tally[i];
            end
        end
    end

    // DEAD ZONE
    // The closing tally is 8 (high + adjust) + low, the adjust (0 to 2) holding the carries not yet taken. It is
    // beyond the zone upwards when it reaches N + zone, downwards when it is at most N - zone. Each size's bounds
    // are constants, so the adjust is taken off them rather than added to the tally, and each test is a compare
    // with a constant.
    logic              ended, decided;
    logic [7:0]        close_high;
    logic [1:0]        close_adjust;
    logic [2:0]        close_low;
    logic              beyond_up, beyond_down, reach_up, reach_down;

    function automatic logic [1:0] reaches(input logic [10:0] tally, input logic [1:0] adjust,
                                           input int up_bound, input int down_bound);
        logic signed [11:0] value;
        value = $signed({1'b0, tally});
        case (adjust)
            2'd0:    return {value >= 12'(up_bound), value <= 12'(down_bound)};
            2'd1:    return {value >= 12'(up_bound - 8), value <= 12'(down_bound - 8)};
            default: return {value >= 12'(up_bound - 16), value <= 12'(down_bound - 16)};
        endcase
    endfunction

    always_comb begin
        case (size)
            4'd4:    {reach_up, reach_down} = reaches({close_high, close_low}, close_adjust, 25, 7);
            4'd5:    {reach_up, reach_down} = reaches({close_high, close_low}, close_adjust, 44, 20);
            4'd6:    {reach_up, reach_down} = reaches({close_high, close_low}, close_adjust, 81, 47);
            4'd7:    {reach_up, reach_down} = reaches({close_high, close_low}, close_adjust, 151, 105);
            4'd8:    {reach_up, reach_down} = reaches({close_high, close_low}, close_adjust, 289, 223);
            default: {reach_up, reach_down} = reaches({close_high, close_low}, close_adjust, 558, 466);
        endcase
    end

    // CODE MOVE
    logic            move_up, move_down;
    logic [3:0]      move_by;
    logic [BITS:0]   raised, lowered;

    assign raised  = {1'b0, code} + (BITS+1)'(move_by);
    assign lowered = {1'b0, code} - (BITS+1)'(move_by);

    logic signed [1:0] direction;
    logic              reverse;

    assign reverse = direction != 2'sd0 && beyond_up != (direction > 0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code         <= '0;
            moved        <= 1'b0;
            still        <= '0;
            still_longest <= '0;
            reversals    <= '0;
            step         <= 4'd1;
            size         <= 4'd4;
            longest      <= 4'd9;
            halve        <= 1'b0;
            grow         <= 1'b0;
            frozen       <= 1'b0;
            count_low    <= '0;
            need         <= '0;
            count_high   <= '0;
            count_carry  <= 1'b0;
            tally_low    <= '0;
            tally_high   <= '0;
            tally_carry  <= 1'b0;
            ended        <= 1'b0;
            decided      <= 1'b0;
            close_high   <= '0;
            close_adjust <= '0;
            close_low    <= '0;
            beyond_up    <= 1'b0;
            beyond_down  <= 1'b0;
            direction    <= '0;
            move_up      <= 1'b0;
            move_down    <= 1'b0;
            move_by      <= '0;
        end else if (load) begin
            code        <= load_code;
            moved       <= 1'b0;
            still       <= '0;
            still_longest <= '0;
            reversals   <= '0;
            step        <= load_step;
            size        <= load_size;
            longest     <= load_longest;
            halve       <= load_halve;
            grow        <= load_grow;
            frozen      <= 1'b0;
            count_low   <= '0;
            need        <= '0;
            count_high  <= '0;
            count_carry <= 1'b0;
            tally_low   <= '0;
            tally_high  <= '0;
            tally_carry <= 1'b0;
            ended       <= 1'b0;
            decided     <= 1'b0;
            direction   <= '0;
            move_up     <= 1'b0;
            move_down   <= 1'b0;
        end else begin
            // A frozen engine takes no votes and lets no decision through, so its codes hold.
            if (freeze) frozen <= 1'b1;

            // COUNT AND TALLY
            count_low <= total[2:0];
            need      <= needed(total[2:0]);
            ended     <= boundary && !halted;
            if (boundary) begin
                count_high   <= '0;
                count_carry  <= 1'b0;
                tally_low    <= opening_tally[2:0];
                tally_high   <= '0;
                tally_carry  <= 1'b0;
                close_high   <= tally_high;
                close_adjust <= 2'(tally_carry) + 2'(closing_low[3]);
                close_low    <= closing_low[2:0];
            end else begin
                count_high  <= count_high + 6'(count_carry);
                count_carry <= total[3];
                tally_low   <= low_total[2:0];
                tally_high  <= tally_high + 8'(tally_carry);
                tally_carry <= low_total[3];
            end

            // DEAD ZONE
            decided     <= ended && !halted;
            beyond_up   <= reach_up;
            beyond_down <= reach_down;

            // DECISION
            // A reversal halves the step while it can, else doubles the block up to the longest, else counts.
            // Its move is made with the halved step. A still block halves the step while it can, else may grow
            // the block, and at the longest it counts: a coarse step that finds no direction is near the code.
            move_up   <= 1'b0;
            move_down <= 1'b0;
            if (decided && !halted) begin
                if (!beyond_up && !beyond_down) begin
                    if (still != 2'd3) still <= still + 2'd1;
                    if (size < longest)              still_longest <= '0;
                    else if (still_longest != 2'd3) still_longest <= still_longest + 2'd1;
                    if (halve && step > 4'd1)        step <= step >> 1;
                    else if (grow && size < longest) size <= size + 4'd1;
                end else begin
                    still_longest <= '0;
                    move_up   <= beyond_up;
                    move_down <= beyond_down;
                    move_by   <= (reverse && halve && step > 4'd1) ? step >> 1 : step;
                    if (reverse) begin
                        if (halve && step > 4'd1)  step <= step >> 1;
                        else if (size >= longest) reversals <= (reversals == 2'd3) ? 2'd3 : reversals + 2'd1;
                        else                      size <= size + 4'd1;
                    end
                    direction <= beyond_up ? 2'sd1 : -2'sd1;
                end
            end

            // CODE
            moved <= 1'b0;
            if ((move_up || move_down) && !halted) begin
                if (move_up) code <= (raised > (BITS+1)'(TOP)) ? TOP : raised[BITS-1:0];
                else         code <= lowered[BITS] ? '0 : lowered[BITS-1:0];
                moved <= move_up ? code != TOP : code != '0;
                if (move_up ? code != TOP : code != '0) still <= '0;
                else if (still != 2'd3)                 still <= still + 2'd1;
            end
        end
    end

endmodule
