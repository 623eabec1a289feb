// Read-clock side of the byte: gearboxes, the ones check, trim measurements, alignment, adaptation and PRBS check.
module dq_rd_control (
    input  logic            clk,
    input  logic            rst_n,

    // REQUEST FROM THE SEQUENCER
    input  logic            request,            // asynchronous level
    input  logic [2:0]      operation,          // held while request is high
    input  logic [2:0]      argument,           // lane of OP_ADAPT, demultiplexer of OP_MEASURE
    output logic            acknowledge,

    // SETTINGS FROM THE REGISTER BLOCK, STATIC WHILE THE SEQUENCE RUNS
    input  logic [3:0]      settle_words,
    input  logic [3:0]      blank_words,
    input  logic [3:0]      prbs_words_log2,
    input  logic [15:0]     marker,
    input  logic [6:0]      start_dlev,
    input  logic [5:0]      start_h1,
    input  logic [5:0]      start_amp,
    input  logic [3:0]      start_pole,

    // FROM THE SLICES, LANE l AT [4l +: 4]
    input  logic [31:0]     rd_even,
    input  logic [31:0]     rd_odd,
    input  logic [31:0]     rd_err,

    // ALIGNED WORDS, LANE l AT [16l +: 16]
    output logic            word_clk,
    output logic [127:0]    rd_word,

    // RESULTS, STABLE WHILE acknowledge IS HIGH AND AFTER IT
    output logic            all_ones,
    output logic [71:0]     ones,
    output logic [7:0]      aligned,
    output logic [7:0]      order,
    output logic [31:0]     slip,
    output logic [127:0]    prbs_errors,

    // DFE CODES OF EVERY LANE
    output logic [47:0]     h1,
    output logic [55:0]     dlev,
    output logic [47:0]     amp,
    output logic [31:0]     pole,
    output logic [55:0]     err_code
);

    import dq_pkg::*;

    // CROSSINGS
    // request (pclk) -> clk: two-flop synchroniser (dq_sync). operation, argument and the settings are held
    //   by the sequencer and the register block while request is high, and are read only after it has been
    //   synchronised, so they need no synchroniser of their own.
    // acknowledge -> pclk: synchronised in dq_sequencer. The results above change only between a request and
    //   its acknowledge, and the sequencer reads them after the acknowledge has been synchronised.

    localparam int MEASURE_WORDS = 64;
    localparam int CHECK_WORDS = 64;

    typedef enum logic [1:0] {IDLE, SETTLE, RUN, HOLD} state_t;

    state_t      state;
    logic        request_sync;
    logic [2:0]  op;
    logic [2:0]  lane_index;
    logic [3:0]  settle_count;
    logic [6:0]  word_count;
    logic        phase;

    dq_sync request_synchroniser (.clk(clk), .rst_n(rst_n), .d(request), .q(request_sync));

    // WORD CLOCK
    // clk / 2; the words change as it falls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= 1'b0;
        else        phase <= ~phase;
    end
    assign word_clk = phase;

    // GEARBOXES AND PRBS CHECKERS
    logic        searching, checking;
    logic [7:0]  stream [8];
    logic [7:0]  stream_err [8];
    logic [7:0]  stream_even [8];
    logic [7:0]  word_valid;
    logic [7:0]  checked;

    for (genvar lane = 0; lane < 8; lane++) begin : lanes
        dq_gearbox gearbox (
            .clk, .rst_n,
            .even(rd_even[4*lane +: 4]), .odd(rd_odd[4*lane +: 4]), .err(rd_err[4*lane +: 4]),
            .emit(phase), .search(searching), .marker,
            .word(rd_word[16*lane +: 16]), .word_valid(word_valid[lane]), .aligned(aligned[lane]),
            .order(order[lane]), .slip(slip[4*lane +: 4]),
            .stream(stream[lane]), .stream_err(stream_err[lane]), .stream_even(stream_even[lane])
        );

        dq_prbs_check prbs_checker (
            .clk, .rst_n, .start(checking), .words_log2(prbs_words_log2),
            .word_valid(word_valid[lane]), .word(rd_word[16*lane +: 16]),
            .done(checked[lane]), .errors(prbs_errors[16*lane +: 16])
        );
    end

    // ADAPTATION ENGINE, ONE LANE AT A TIME
    logic       adapting, adapted;
    logic [6:0] engine_dlev;
    logic [5:0] engine_h1, engine_amp;
    logic [3:0] engine_pole;
    logic       engine_negative;

    dq_adapt engine (
        .clk, .rst_n, .start(adapting),
        .start_dlev, .start_h1, .start_amp, .start_pole, .blank_words,
        .stream(stream[lane_index]), .stream_err(stream_err[lane_index]), .stream_even(stream_even[lane_index]),
        .dlev(engine_dlev), .h1(engine_h1), .amp(engine_amp), .pole(engine_pole),
        .negative(engine_negative), .done(adapted)
    );

    // SAMPLES OF THE MEASURED DEMULTIPLEXER
    // Masked into a signal of their own, because Icarus counts the ones of an expression wrongly.
    logic [7:0] measured [8];

    always_comb begin
        for (int lane = 0; lane < 8; lane++) begin
            case (lane_index[1:0])
                2'd0:    measured[lane] = stream[lane] & stream_even[lane];
                2'd1:    measured[lane] = stream[lane] & ~stream_even[lane];
                default: measured[lane] = stream_err[lane];
            endcase
        end
    end

    // LANE CODES
    logic [6:0] lane_dlev [8];
    logic [5:0] lane_h1 [8];
    logic [5:0] lane_amp [8];
    logic [3:0] lane_pole [8];

    always_comb begin
        for (int lane = 0; lane < 8; lane++) begin
            if (adapting && lane_index == 3'(lane)) begin
                dlev[7*lane +: 7]     = engine_dlev;
                h1[6*lane +: 6]       = engine_h1;
                amp[6*lane +: 6]      = engine_amp;
                pole[4*lane +: 4]     = engine_pole;
                err_code[7*lane +: 7] = error_code(engine_dlev, engine_h1, engine_negative);
            end else begin
                dlev[7*lane +: 7]     = lane_dlev[lane];
                h1[6*lane +: 6]       = lane_h1[lane];
                amp[6*lane +: 6]      = lane_amp[lane];
                pole[4*lane +: 4]     = lane_pole[lane];
                err_code[7*lane +: 7] = error_code(lane_dlev[lane], lane_h1[lane], 1'b0);
            end
        end
    end

    // OPERATIONS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            op           <= OP_ONES;
            lane_index   <= '0;
            settle_count <= '0;
            word_count   <= '0;
            acknowledge  <= 1'b0;
            searching    <= 1'b0;
            checking     <= 1'b0;
            adapting     <= 1'b0;
            all_ones    <= 1'b0;
            ones         <= '0;
            for (int lane = 0; lane < 8; lane++) begin
                lane_dlev[lane] <= 7'd64;
                lane_h1[lane]   <= 6'd32;
                lane_amp[lane]  <= 6'd32;
                lane_pole[lane] <= 4'd8;
            end
        end else begin
            case (state)
                IDLE: if (request_sync && !acknowledge) begin
                    state        <= SETTLE;
                    op           <= operation;
                    lane_index   <= argument;
                    settle_count <= settle_words;
                    word_count   <= '0;
                    all_ones    <= 1'b1;
                    ones         <= '0;
                    if (operation == OP_ALIGN) begin
                        for (int lane = 0; lane < 8; lane++) begin
                            lane_dlev[lane] <= start_dlev;
                            lane_h1[lane]   <= start_h1;
                            lane_amp[lane]  <= start_amp;
                            lane_pole[lane] <= start_pole;
                        end
                    end
                end

                // Words that the slices sampled before the request are passed over.
                SETTLE: if (!request_sync) begin
                    state <= IDLE;
                end else if (phase) begin
                    if (settle_count != 0) begin
                        settle_count <= settle_count - 4'd1;
                    end else begin
                        state     <= RUN;
                        searching <= op == OP_ALIGN;
                        checking  <= op == OP_PRBS;
                        adapting  <= op == OP_ADAPT;
                    end
                end

                RUN: begin
                    if (!request_sync) begin
                        state <= IDLE;
                    end else begin
                        case (op)
                            OP_ONES: begin
                                for (int lane = 0; lane < 8; lane++)
                                    if (stream[lane] != 8'hff) all_ones <= 1'b0;
                                word_count <= word_count + 7'd1;
                                if (word_count == 7'(CHECK_WORDS - 1)) state <= HOLD;
                            end
                            OP_MEASURE: begin
                                for (int lane = 0; lane < 8; lane++)
                                    ones[9*lane +: 9] <= ones[9*lane +: 9] + 9'($countones(measured[lane]));
                                word_count <= word_count + 7'd1;
                                if (word_count == 7'(MEASURE_WORDS - 1)) state <= HOLD;
                            end
                            OP_ALIGN:  if (&aligned) state <= HOLD;
                            OP_ADAPT:  if (adapted) state <= HOLD;
                            OP_PRBS:   if (&checked) state <= HOLD;
                            default:   state <= HOLD;
                        endcase
                    end
                    // The engine's codes stay with the lane, also when the sequencer gives up on it.
                    if (adapting && (adapted || !request_sync)) begin
                        lane_dlev[lane_index] <= engine_dlev;
                        lane_h1[lane_index]   <= engine_h1;
                        lane_amp[lane_index]  <= engine_amp;
                        lane_pole[lane_index] <= engine_pole;
                    end
                end

                HOLD: begin
                    searching   <= 1'b0;
                    checking    <= 1'b0;
                    adapting    <= 1'b0;
                    acknowledge <= request_sync;
                    if (!request_sync) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
            if (state == RUN && !request_sync) begin
                searching <= 1'b0;
                checking  <= 1'b0;
                adapting  <= 1'b0;
            end
            if (state == IDLE) acknowledge <= 1'b0;
        end
    end

endmodule
