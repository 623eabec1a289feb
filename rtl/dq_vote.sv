// Sign-sign code update with a dead zone, blocks that double on reversal and an optional halving step.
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
    input  logic            freeze,

    // VOTES OF ONE WORD, IN TIME ORDER
    input  logic [3:0]      valid,
    input  logic [3:0]      up,             // +1 when set, -1 when clear
    input  logic [3:0]      zero,           // counts as a vote of 0

    output logic [BITS-1:0] code,
    output logic            moved,
    output logic [1:0]      still,
    output logic [1:0]      reversals,      // reversals at the longest block, saturating
    output logic [3:0]      step,
    output logic [3:0]      size,
    output logic            frozen
);

    import dq_pkg::*;

    // The update runs in registered steps: running sums and the block's end, the block sum, the dead-zone test,
    // then the code. A block holds at least 16 votes and a word at most 4, so one block's steps are done before
    // the next block can end. Counts and sums run on without reset and are compared modulo their width.

    logic [3:0]         longest;
    logic               halve;
    logic [9:0]         to_go;          // votes still to come in the block under way
    logic signed [11:0] sum_all, start_sum, closing_sum;
    logic [2:0]         leftover;
    logic               grow;
    logic signed [1:0]  direction;
    logic               crossed, ended, decided, beyond_up, beyond_down;
    logic signed [10:0] block_sum;

    // PREFIX COUNTS AND SUMS OF THIS WORD
    logic [2:0]        prefix_count [4];
    logic signed [3:0] prefix_sum [4];
    logic [3:0]        boundary;

    always_comb begin
        logic [2:0]        counted;
        logic signed [3:0] summed;
        counted = '0;
        summed  = '0;
        for (int i = 0; i < 4; i++) begin
            if (valid[i]) begin
                counted = counted + 3'd1;
                if (!zero[i]) summed = up[i] ? summed + 4'sd1 : summed - 4'sd1;
            end
            prefix_count[i] = counted;
            prefix_sum[i]   = summed;
            boundary[i]     = valid[i] && to_go[9:3] == 7'd0 && counted == to_go[2:0];
        end
    end

    // RAISED AND LOWERED CODE
    // Registered ahead of use, with the step and with the halved step that a reversal brings: the code and step
    // change at most once a block, and a block takes several words.
    logic [BITS-1:0] code_up, code_down, code_up_half, code_down_half;

    function automatic logic [BITS-1:0] moved_code(input logic [BITS-1:0] from, input logic [3:0] by,
                                                   input logic raise);
        logic [BITS:0] result;
        result = raise ? {1'b0, from} + (BITS+1)'(by) : {1'b0, from} - (BITS+1)'(by);
        if (raise) return (result > (BITS+1)'(TOP)) ? TOP : result[BITS-1:0];
        return result[BITS] ? '0 : result[BITS-1:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_up        <= '0;
            code_down      <= '0;
            code_up_half   <= '0;
            code_down_half <= '0;
        end else begin
            code_up        <= moved_code(code, step, 1'b1);
            code_down      <= moved_code(code, step, 1'b0);
            code_up_half   <= moved_code(code, step >> 1, 1'b1);
            code_down_half <= moved_code(code, step >> 1, 1'b0);
        end
    end

    // The move of a reversal is made with the halved step.
    logic            halving;
    logic [BITS-1:0] target;

    always_comb begin
        halving = halve && step > 4'd1 && direction != 2'sd0 && beyond_up != (direction > 0);
        if (beyond_up) target = halving ? code_up_half : code_up;
        else           target = halving ? code_down_half : code_down;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= '0;
            moved       <= 1'b0;
            still       <= '0;
            reversals   <= '0;
            step        <= 4'd1;
            size        <= 4'd4;
            longest     <= 4'd9;
            halve       <= 1'b0;
            to_go       <= 10'd16;
            leftover    <= '0;
            grow        <= 1'b0;
            sum_all     <= '0;
            start_sum   <= '0;
            closing_sum <= '0;
            direction   <= '0;
            frozen      <= 1'b0;
            crossed     <= 1'b0;
            ended       <= 1'b0;
            decided     <= 1'b0;
            beyond_up   <= 1'b0;
            beyond_down <= 1'b0;
            block_sum   <= '0;
        end else if (load) begin
            code        <= load_code;
            moved       <= 1'b0;
            still       <= '0;
            reversals   <= '0;
            step        <= load_step;
            size        <= load_size;
            longest     <= load_longest;
            halve       <= load_halve;
            to_go       <= 10'd1 << load_size;
            grow        <= 1'b0;
            sum_all     <= '0;
            start_sum   <= '0;
            direction   <= '0;
            frozen      <= 1'b0;
            crossed     <= 1'b0;
            ended       <= 1'b0;
            decided     <= 1'b0;
        end else if (freeze || frozen) begin
            frozen  <= 1'b1;
            moved   <= 1'b0;
            crossed <= 1'b0;
            ended   <= 1'b0;
            decided <= 1'b0;
        end else begin
            // RUNNING SUM AND THE BLOCK'S LAST VOTE
            // The votes after the last one open the next block, whose length is set a cycle later with the size
            // in force then. A block that doubles after a reversal lengthens the block already under way.
            sum_all <= sum_all + 12'(prefix_sum[3]);
            crossed <= |boundary;
            if (|boundary) to_go <= 10'd0;
            else           to_go <= to_go - 10'(prefix_count[3]) + (grow ? 10'd1 << (size - 4'd1) : 10'd0);
            for (int i = 0; i < 4; i++) begin
                if (boundary[i]) begin
                    closing_sum <= sum_all + 12'(prefix_sum[i]);
                    leftover    <= prefix_count[3] - prefix_count[i];
                end
            end

            // BLOCK SUM
            ended <= crossed;
            if (crossed) begin
                block_sum <= 11'(closing_sum - start_sum);
                start_sum <= closing_sum;
                to_go     <= (10'd1 << size) - 10'(leftover) - 10'(prefix_count[3]);
            end

            // DEAD ZONE
            decided     <= ended;
            beyond_up   <= block_sum >= $signed({4'b0, dead_zone(size)});
            beyond_down <= block_sum <= -$signed({4'b0, dead_zone(size)});

            // CODE
            moved <= 1'b0;
            grow  <= 1'b0;
            if (decided) begin
                if (!beyond_up && !beyond_down) begin
                    if (still != 2'd3) still <= still + 2'd1;
                end else begin
                    if (direction != 2'sd0 && beyond_up != (direction > 0)) begin
                        if (halve && step > 4'd1) begin
                            step <= step >> 1;
                        end else if (size >= longest) begin
                            reversals <= (reversals == 2'd3) ? 2'd3 : reversals + 2'd1;
                        end else begin
                            size <= size + 4'd1;
                            grow <= 1'b1;
                        end
                    end
                    direction <= beyond_up ? 2'sd1 : -2'sd1;
                    code      <= target;
                    moved     <= target != code;
                    if (target != code)     still <= '0;
                    else if (still != 2'd3) still <= still + 2'd1;
                end
            end
        end
    end

endmodule
