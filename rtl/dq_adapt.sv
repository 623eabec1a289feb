// Adaptation of dLev, h1 and the tail's amplitude and pole on one lane, by sign-sign votes on the error samples.
module dq_adapt (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,           // level: adapt while high, hold the codes when it falls

    input  logic [6:0] start_dlev,
    input  logic [5:0] start_h1,
    input  logic [5:0] start_amp,
    input  logic [3:0] start_pole,
    input  logic [3:0] blank_words,     // words passed over after the error threshold changes

    // TIME-ORDERED DECISIONS OF THE LANE, BIT 0 THE EARLIEST
    input  logic [7:0] stream,
    input  logic [7:0] stream_err,
    input  logic [7:0] stream_even,

    output logic [6:0] dlev,
    output logic [5:0] h1,
    output logic [5:0] amp,
    output logic [3:0] pole,
    output logic       negative,        // error threshold at dLev - h1 for the pattern d(n-1) = 0
    output logic       done
);

    import dq_pole_weights_pkg::*;

    localparam int HISTORY = 96;
    localparam int WARM_WORDS = 13;
    localparam int ACQUIRE_CHUNK = 16;                 // words between pattern changes while acquiring
    localparam int ACQUIRE_WORDS = 2048;               // 16,384 UI
    localparam int QUIET_VOTES = 3 * 512;
    localparam int PIPELINE = 3;

    typedef enum logic [2:0] {IDLE, WARM, ACQUIRE, DRAIN, TAIL, DONE} state_t;

    state_t      state;
    logic [7:0]  current, current_err;
    logic        clk0_first;             // the clk0 sample leads each pair
    logic [HISTORY-1:0] past;
    logic [HISTORY+7:0] bits;
    logic [11:0] words;
    logic [3:0]  chunk_words;
    logic [3:0]  blank;
    logic [10:0] quiet;
    logic        quiet_enough;
    logic [1:0]  drain;

    assign bits = {current, past};
    assign done = state == DONE;

    // DECISION HISTORY
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current      <= '0;
            current_err  <= '0;
            clk0_first   <= 1'b0;
            past         <= '0;
        end else begin
            current      <= stream;
            current_err  <= stream_err;
            clk0_first   <= stream_even[0];
            past         <= {current, past[HISTORY-1:8]};
        end
    end

    // PATTERN SAMPLES OF THIS WORD
    // The error slicer samples on clk0, so the four error samples sit at the clk0 places, in time order.
    logic [3:0] sample_valid, sample_error, sample_older, pattern_match;
    logic [2:0] sample_place [4];
    logic       voting;

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            sample_place[i] = clk0_first ? 3'(2 * i) : 3'(2 * i + 1);
            sample_error[i] = current_err[sample_place[i]];
            sample_older[i] = bits[HISTORY - 2 + 32'(sample_place[i])];
            pattern_match[i] = bits[HISTORY + 32'(sample_place[i])]
                               && bits[HISTORY - 1 + 32'(sample_place[i])] == !negative;
        end
        voting       = (state == ACQUIRE || state == TAIL) && blank == 0;
        sample_valid = voting ? pattern_match : 4'b0;
    end

    // POLE REGRESSOR
    // g(n-1) is the tail estimate filtered by the realised tail of the current pole code. Its sign is that of
    // sum W_m d(n-1-m), with d = +/-1, which is taken as 2 sum W_m b_m against sum W_m over the bits b_m, one
    // bit plane of the weights at a time.
    logic [WEIGHT_BITS*TAPS-1:0] planes;
    logic [TAPS-1:0]             window [4];
    logic [TAP_COUNT_BITS-1:0]   counts [4][WEIGHT_BITS];
    logic [TAP_COUNT_BITS-1:0]   counts_reg [4][WEIGHT_BITS];
    logic [SUM_BITS-1:0]         sums [4];

    // The planes follow the pole code a cycle late, and their sum two cycles late to meet the counts made from
    // them. The code moves at most once a block of votes.
    logic [SUM_BITS-1:0] planes_total, counts_total;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            planes       <= '0;
            planes_total <= '0;
            counts_total <= '0;
        end else begin
            planes       <= pole_planes(pole);
            planes_total <= pole_weight_sum(pole);
            counts_total <= planes_total;
        end
    end

    // The masked decisions get a signal of their own, because Icarus counts the ones of an expression wrongly.
    logic [TAPS-1:0] masked [4][WEIGHT_BITS];

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            window[i] = bits[HISTORY - 2 - TAPS + 32'(sample_place[i]) +: TAPS];
            for (int q = 0; q < WEIGHT_BITS; q++) begin
                masked[i][q] = window[i] & planes[q*TAPS +: TAPS];
                counts[i][q] = TAP_COUNT_BITS'($countones(masked[i][q]));
            end
        end
    end

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            sums[i] = '0;
            for (int q = 0; q < WEIGHT_BITS; q++) sums[i] = sums[i] + (SUM_BITS'(counts_reg[i][q]) << q);
        end
    end

    // VOTE PIPELINE
    logic [3:0] stage_valid, stage_error, stage_older;
    logic       stage_acquire, stage_negative;
    logic [3:0] vote_valid, vote_acquire, vote_tail, vote_error, vote_h1_up, vote_amp_up, vote_pole_up, vote_pole_zero;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage_valid    <= '0;
            stage_error    <= '0;
            stage_older    <= '0;
            stage_acquire  <= 1'b0;
            stage_negative <= 1'b0;
            vote_valid     <= '0;
            vote_acquire   <= '0;
            vote_tail      <= '0;
            vote_error     <= '0;
            vote_h1_up     <= '0;
            vote_amp_up    <= '0;
            vote_pole_up   <= '0;
            vote_pole_zero <= '0;
            for (int i = 0; i < 4; i++)
                for (int q = 0; q < WEIGHT_BITS; q++) counts_reg[i][q] <= '0;
        end else begin
            stage_valid    <= sample_valid;
            stage_error    <= sample_error;
            stage_older    <= sample_older;
            stage_acquire  <= state == ACQUIRE;
            stage_negative <= negative;
            for (int i = 0; i < 4; i++)
                for (int q = 0; q < WEIGHT_BITS; q++) counts_reg[i][q] <= counts[i][q];

            vote_valid     <= stage_valid;
            vote_acquire   <= stage_acquire ? stage_valid : 4'b0;
            vote_tail      <= stage_acquire ? 4'b0 : stage_valid;
            vote_error     <= stage_error;
            vote_h1_up     <= stage_error ^ {4{stage_negative}};
            vote_amp_up    <= ~(stage_error ^ stage_older);
            for (int i = 0; i < 4; i++) begin
                vote_pole_up[i]   <= stage_error[i] == ({sums[i], 1'b0} > {1'b0, counts_total});
                vote_pole_zero[i] <= {sums[i], 1'b0} == {1'b0, counts_total} || amp == 0;
            end
        end
    end

    // VOTES
    logic       load, load_tail;
    logic [1:0] dlev_still, h1_still, dlev_reversals, h1_reversals, pole_reversals;
    logic [3:0] dlev_step, h1_step, dlev_size;
    logic       amp_moved, pole_moved;
    logic       freeze_pole, freeze_all;

    assign load = state == IDLE && start;

    dq_vote #(.BITS(7), .TOP(7'd127)) dlev_vote (
        .clk, .rst_n, .load(load || load_tail), .load_code(load ? start_dlev : dlev),
        .load_size(load ? 4'd4 : dlev_size), .load_longest(load ? 4'd6 : 4'd9), .load_step(load ? 4'd8 : 4'd1),
        .load_halve(load), .freeze(freeze_all),
        .valid(vote_valid), .up(vote_error), .zero(4'b0),
        .code(dlev), .moved(), .still(dlev_still), .reversals(dlev_reversals), .step(dlev_step),
        .size(dlev_size), .frozen()
    );

    dq_vote #(.BITS(6), .TOP(6'd63)) h1_vote (
        .clk, .rst_n, .load, .load_code(start_h1), .load_size(4'd4), .load_longest(4'd6), .load_step(4'd4),
        .load_halve(1'b1), .freeze(load_tail || freeze_all),
        .valid(vote_acquire), .up(vote_h1_up), .zero(4'b0),
        .code(h1), .moved(), .still(h1_still), .reversals(h1_reversals), .step(h1_step),
        .size(), .frozen()
    );

    dq_vote #(.BITS(6), .TOP(6'd63)) amp_vote (
        .clk, .rst_n, .load, .load_code(start_amp), .load_size(4'd4), .load_longest(4'd9), .load_step(4'd1),
        .load_halve(1'b0), .freeze(freeze_all),
        .valid(vote_tail), .up(vote_amp_up), .zero(4'b0),
        .code(amp), .moved(amp_moved), .still(), .reversals(), .step(), .size(), .frozen()
    );

    dq_vote #(.BITS(4), .TOP(4'd15)) pole_vote (
        .clk, .rst_n, .load, .load_code(start_pole), .load_size(4'd4), .load_longest(4'd9), .load_step(4'd1),
        .load_halve(1'b0), .freeze(freeze_pole || freeze_all),
        .valid(vote_tail), .up(vote_pole_up), .zero(vote_pole_zero),
        .code(pole), .moved(pole_moved), .still(), .reversals(pole_reversals), .step(), .size(), .frozen()
    );

    // PHASES
    logic acquired;

    always_comb begin
        acquired = dlev_step == 4'd1 && h1_step == 4'd1
                   && (dlev_still >= 2'd2 || dlev_reversals >= 2'd2)
                   && (h1_still >= 2'd2 || h1_reversals >= 2'd2);
        freeze_pole = state == TAIL && pole_reversals >= 2'd2;
        freeze_all  = state == TAIL && quiet_enough;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            words       <= '0;
            chunk_words <= '0;
            blank       <= '0;
            negative    <= 1'b0;
            quiet       <= '0;
            quiet_enough <= 1'b0;
            drain       <= '0;
            load_tail   <= 1'b0;
        end else begin
            load_tail <= 1'b0;
            if (!start) begin
                state    <= IDLE;
                negative <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        state <= WARM;
                        words <= '0;
                    end

                    WARM: begin
                        words <= words + 12'd1;
                        if (words == 12'(WARM_WORDS)) begin
                            state       <= ACQUIRE;
                            words       <= '0;
                            chunk_words <= '0;
                            blank       <= '0;
                            negative    <= 1'b0;
                        end
                    end

                    // dLev and h1 with halving steps, the pattern changing every chunk.
                    ACQUIRE: begin
                        words       <= words + 12'd1;
                        chunk_words <= chunk_words + 4'd1;
                        if (blank != 0) blank <= blank - 4'd1;
                        if (chunk_words == 4'(ACQUIRE_CHUNK - 1)) begin
                            if (acquired || words >= 12'(ACQUIRE_WORDS - 1)) begin
                                state    <= DRAIN;
                                drain    <= 2'(PIPELINE - 1);
                                negative <= 1'b0;
                            end else begin
                                negative <= !negative;
                                blank    <= blank_words;
                            end
                        end
                    end

                    // Votes of the last acquisition words leave the pipeline before dLev starts again.
                    DRAIN: begin
                        if (drain != 0) begin
                            drain <= drain - 2'd1;
                        end else begin
                            state     <= TAIL;
                            load_tail <= 1'b1;
                            blank     <= blank_words;
                            quiet     <= '0;
                            quiet_enough <= 1'b0;
                        end
                    end

                    TAIL: begin
                        if (blank != 0) blank <= blank - 4'd1;
                        if (amp_moved || pole_moved) quiet <= '0;
                        else if (!quiet_enough)      quiet <= quiet + 11'($countones(vote_valid));
                        quiet_enough <= !(amp_moved || pole_moved) && quiet >= 11'(QUIET_VOTES);
                        if (freeze_all) state <= DONE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
