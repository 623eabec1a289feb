// Byte logic of the DQ read slices: registers, sequencer, calibration, gearboxes, adaptation and PRBS.
module dq_byte (
    // APB, 100 MHz
    input  logic         pclk,
    input  logic         presetn,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // READ CLOCK AND DEMULTIPLEXED DATA, LANE l AT [4l +: 4], q0 THE EARLIEST
    input  logic         clk_rd,
    input  logic [31:0]  rd_even,
    input  logic [31:0]  rd_odd,
    input  logic [31:0]  rd_err,

    // ALIGNED WORDS, LANE l AT [16l +: 16], BIT 0 THE EARLIEST
    output logic         word_clk,
    output logic [127:0] rd_word,
    output logic [15:0]  pattern_word,

    // ZQ
    input  logic         zq_cmp,
    output logic [5:0]   zq_code,
    output logic         zq_en_b,       // replica on only while the search runs

    // CODES SHARED BY THE BYTE
    output logic [5:0]   term_code,
    output logic         term_en_b,
    output logic         cal,
    output logic [3:0]   cal_force,
    output logic [3:0]   coarse,
    output logic [4:0]   fine_even,
    output logic [4:0]   fine_odd,

    // CODES OF EACH LANE
    output logic [47:0]  vref,
    output logic [239:0] trim,          // each lane 30 bits: ep, em, op, om, err
    output logic [47:0]  h1,
    output logic [55:0]  err_code,
    output logic [47:0]  amp,
    output logic [31:0]  pole,

    output logic         done,
    output logic         stopped
);

    import dq_pkg::*;

    // CROSSINGS
    // presetn -> pclk and clk_rd: a reset synchroniser (dq_reset_sync) for each clock, asserted at once.
    // pclk <-> clk_rd: the request handshake of dq_sequencer and dq_rd_control, whose comment blocks list it.
    // zq_cmp -> pclk: two-flop synchroniser in dq_zq_cal.
    // The codes to the slices are static levels that no flop of this block samples again, so cal may gate
    // read-clock codes without a synchroniser.

    logic rst_n, rd_rst_n;

    dq_reset_sync bus_reset (.clk(pclk), .rst_in_n(presetn), .rst_n(rst_n));
    dq_reset_sync read_reset (.clk(clk_rd), .rst_in_n(presetn), .rst_n(rd_rst_n));

    // REGISTERS
    logic         start, ready, ready_clear, pattern_enable;
    logic [6:0]   enable;
    logic [27:0]  timeouts;
    logic [7:0]   zq_settle, zq_restarts;
    logic [3:0]   settle_words, blank_words, prbs_words_log2;
    logic [15:0]  marker;
    logic [6:0]   start_dlev;
    logic [5:0]   start_h1, start_amp;
    logic [3:0]   start_pole;
    logic [3:0]   phase;
    logic         waiting, channel_busy;
    logic [2:0]   lane;
    logic [8:0]   flags;
    logic [47:0]  lane_h1, lane_amp;
    logic [55:0]  lane_dlev, lane_err_code;
    logic [31:0]  lane_pole;
    logic [7:0]   aligned, order;
    logic [31:0]  slip;
    logic [127:0] prbs_errors;

    dq_apb_regs registers (
        .pclk, .presetn(rst_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .start, .ready, .ready_clear, .enable, .pattern_enable, .timeouts, .zq_settle, .settle_words,
        .blank_words, .prbs_words_log2, .marker, .start_dlev, .start_h1, .start_amp, .start_pole,
        .coarse, .fine_even, .fine_odd, .vref,
        .phase, .waiting, .lane, .flags, .term_code, .zq_code, .zq_restarts, .trims(trim),
        .channel_busy, .h1(lane_h1), .dlev(lane_dlev), .amp(lane_amp), .pole(lane_pole),
        .err_code(lane_err_code), .aligned, .order, .slip, .prbs_errors
    );

    // SEQUENCER AND ITS ENGINES
    logic       zq_start, zq_abort, zq_done, zq_busy;
    logic       offset_start, offset_abort, offset_done, offset_measure, offset_measured;
    logic [1:0] offset_select;
    logic       request, acknowledge, all_ones, tail_hold;
    logic [2:0] operation, argument;
    logic [71:0] ones;

    dq_sequencer sequencer (
        .clk(pclk), .rst_n,
        .start, .enable, .ready, .ready_clear, .timeouts,
        .zq_start, .zq_abort, .zq_done,
        .offset_start, .offset_abort, .offset_done, .offset_measure, .offset_select, .offset_measured,
        .request, .operation, .argument, .acknowledge, .all_ones, .channel_busy,
        .phase, .waiting, .lane, .flags, .cal, .tail_hold
    );

    dq_zq_cal zq (
        .clk(pclk), .rst_n, .start(zq_start), .abort(zq_abort), .settle(zq_settle), .cmp(zq_cmp),
        .zq_code, .term_code, .busy(zq_busy), .done(zq_done), .restarts(zq_restarts)
    );

    dq_offset_cal offset (
        .clk(pclk), .rst_n, .start(offset_start), .abort(offset_abort),
        .measure(offset_measure), .select(offset_select), .measured(offset_measured), .ones,
        .cal_force, .trims(trim), .busy(), .done(offset_done)
    );

    dq_prbs_gen pattern (.clk(pclk), .rst_n, .enable(pattern_enable), .word(pattern_word));

    // READ CLOCK
    dq_rd_control read_side (
        .clk(clk_rd), .rst_n(rd_rst_n),
        .request, .operation, .argument, .acknowledge,
        .settle_words, .blank_words, .prbs_words_log2, .marker, .start_dlev, .start_h1, .start_amp, .start_pole,
        .rd_even, .rd_odd, .rd_err, .word_clk, .rd_word,
        .all_ones, .ones, .aligned, .order, .slip, .prbs_errors,
        .h1(lane_h1), .dlev(lane_dlev), .amp(lane_amp), .pole(lane_pole), .err_code(lane_err_code)
    );

    // CODES TO THE SLICES
    // Offset calibration holds h1, the error threshold and the tail amplitude at zero, so each trim sees its
    // own slicer alone. The read check holds the tail at zero too, because at its start code the tail of a long
    // run of ones outweighs the signal.
    assign term_en_b = cal;
    assign zq_en_b   = !zq_busy;
    assign h1        = cal ? '0 : lane_h1;
    assign err_code  = cal ? '0 : lane_err_code;
    assign amp       = tail_hold ? '0 : lane_amp;
    assign pole      = lane_pole;
    assign done      = phase == PHASE_DONE;
    assign stopped   = phase == PHASE_STOP;

endmodule
