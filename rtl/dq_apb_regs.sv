// APB register block of the byte.
module dq_apb_regs (
    input  logic         pclk,
    input  logic         presetn,

    // APB
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // CONTROL
    output logic         start,             // pulse
    output logic         ready,
    input  logic         ready_clear,
    output logic [6:0]   enable,
    output logic         pattern_enable,
    output logic [27:0]  timeouts,
    output logic [7:0]   zq_settle,
    output logic [3:0]   settle_words,
    output logic [3:0]   blank_words,
    output logic [3:0]   prbs_words_log2,
    output logic [15:0]  marker,
    output logic [6:0]   start_dlev,
    output logic [5:0]   start_h1,
    output logic [5:0]   start_amp,
    output logic [3:0]   start_pole,

    // CODES SET BY THE HOST
    output logic [3:0]   coarse,
    output logic [4:0]   fine_even,
    output logic [4:0]   fine_odd,
    output logic [47:0]  vref,              // lane l at [6l +: 6]

    // STATUS ON THIS CLOCK
    input  logic [3:0]   phase,
    input  logic         waiting,
    input  logic [2:0]   lane,
    input  logic [8:0]   flags,
    input  logic [5:0]   term_code,
    input  logic [5:0]   zq_code,
    input  logic [7:0]   zq_restarts,
    input  logic [239:0] trims,

    // STATUS ON THE READ CLOCK, READ ONLY WHILE NO REQUEST IS IN FLIGHT
    input  logic         channel_busy,
    input  logic [47:0]  h1,
    input  logic [55:0]  dlev,
    input  logic [47:0]  amp,
    input  logic [31:0]  pole,
    input  logic [55:0]  err_code,
    input  logic [7:0]   aligned,
    input  logic [7:0]   order,
    input  logic [31:0]  slip,
    input  logic [127:0] prbs_errors
);

    import dq_pkg::*;

    // CROSSINGS
    // The read-clock inputs change only while the sequencer has a request in flight (channel_busy), so they
    // are read as zero then, and otherwise through the handshake that held them stable.

    // ADDRESS MAP
    localparam logic [7:0] CTRL    = 8'h00;
    localparam logic [7:0] STATUS  = 8'h04;
    localparam logic [7:0] TIMEOUT = 8'h08;
    localparam logic [7:0] CONFIG  = 8'h0c;
    localparam logic [7:0] ZQ      = 8'h10;
    localparam logic [7:0] STROBE  = 8'h14;
    localparam logic [7:0] VREF_LO = 8'h18;
    localparam logic [7:0] VREF_HI = 8'h1c;
    localparam logic [7:0] START   = 8'h20;
    localparam logic [7:0] MARKER  = 8'h24;
    localparam logic [7:0] LANE_BASE = 8'h40; // 16 bytes a lane: TRIM, DFE, LINK, PRBS

    localparam logic [15:0] MARKER_RESET = 16'hf50c;

    logic write, read, busy;

    assign write   = psel && penable && pwrite;
    assign read    = psel && !penable && !pwrite;
    assign pready  = 1'b1;
    assign pslverr = 1'b0;
    assign busy    = phase != PHASE_IDLE && phase != PHASE_DONE && phase != PHASE_STOP;

    // WRITES
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            start           <= 1'b0;
            ready           <= 1'b0;
            enable          <= 7'h7f;
            pattern_enable  <= 1'b0;
            timeouts        <= {4'd4, 4'd6, 4'd4, 4'd6, 4'd6, 4'd6, 4'd4};
            zq_settle       <= 8'd16;
            settle_words    <= 4'd8;
            blank_words     <= 4'd6;
            prbs_words_log2 <= 4'd10;
            marker          <= MARKER_RESET;
            start_dlev      <= 7'd64;
            start_h1        <= 6'd32;
            start_amp       <= 6'd32;
            start_pole      <= 4'd8;
            coarse          <= '0;
            fine_even       <= '0;
            fine_odd        <= '0;
            vref            <= {8{6'd32}};
        end else begin
            start <= 1'b0;
            if (ready_clear) ready <= 1'b0;
            if (write) begin
                case (paddr)
                    CTRL: begin
                        start          <= pwdata[0];
                        if (pwdata[1]) ready <= 1'b1;
                        pattern_enable <= pwdata[2];
                        enable         <= pwdata[14:8];
                    end
                    TIMEOUT: timeouts <= pwdata[27:0];
                    CONFIG: if (!busy) begin
                        zq_settle       <= pwdata[7:0];
                        settle_words    <= pwdata[11:8];
                        blank_words     <= pwdata[15:12];
                        prbs_words_log2 <= pwdata[19:16];
                    end
                    STROBE: begin
                        coarse    <= pwdata[3:0];
                        fine_even <= pwdata[12:8];
                        fine_odd  <= pwdata[20:16];
                    end
                    VREF_LO: for (int l = 0; l < 4; l++) vref[6*l +: 6] <= pwdata[8*l +: 6];
                    VREF_HI: for (int l = 0; l < 4; l++) vref[6*(l+4) +: 6] <= pwdata[8*l +: 6];
                    START: if (!busy) begin
                        start_dlev <= pwdata[6:0];
                        start_h1   <= pwdata[13:8];
                        start_amp  <= pwdata[21:16];
                        start_pole <= pwdata[27:24];
                    end
                    MARKER: if (!busy) marker <= pwdata[15:0];
                    default: ;
                endcase
            end
        end
    end

    // READS
    // The data is taken at the end of the setup phase and held through the access phase, so prdata leaves a
    // register and the read-clock results cross into this clock at that one edge.
    logic [2:0]  index;
    logic        stable;
    logic [31:0] read_data;

    assign index  = 3'((paddr - LANE_BASE) >> 4);
    assign stable = !channel_busy;

    always_comb begin
        read_data = '0;
        if (paddr >= LANE_BASE && paddr < LANE_BASE + 8'h80) begin
            case (paddr[3:2])
                2'd0: read_data = {2'b0, trims[30*index + 18 +: 6], 2'b0, trims[30*index + 12 +: 6],
                                   2'b0, trims[30*index + 6 +: 6], 2'b0, trims[30*index +: 6]};
                2'd1: if (stable) read_data = {4'b0, pole[4*index +: 4], 2'b0, amp[6*index +: 6],
                                               1'b0, dlev[7*index +: 7], 2'b0, h1[6*index +: 6]};
                2'd2: begin
                    read_data[5:0] = trims[30*index + 24 +: 6];
                    if (stable) begin
                        read_data[14:8]  = err_code[7*index +: 7];
                        read_data[19:16] = slip[4*index +: 4];
                        read_data[20]    = order[index];
                        read_data[21]    = aligned[index];
                    end
                end
                default: if (stable) read_data[15:0] = prbs_errors[16*index +: 16];
            endcase
        end else begin
            case (paddr)
                CTRL:    read_data = {17'b0, enable, 5'b0, pattern_enable, ready, 1'b0};
                STATUS:  read_data = {7'b0, flags, 5'b0, lane, phase == PHASE_STOP, phase == PHASE_DONE,
                                      busy, waiting, phase};
                TIMEOUT: read_data = {4'b0, timeouts};
                CONFIG:  read_data = {12'b0, prbs_words_log2, blank_words, settle_words, zq_settle};
                ZQ:      read_data = {8'b0, zq_restarts, 2'b0, zq_code, 2'b0, term_code};
                STROBE:  read_data = {11'b0, fine_odd, 3'b0, fine_even, 4'b0, coarse};
                VREF_LO: read_data = {2'b0, vref[23:18], 2'b0, vref[17:12], 2'b0, vref[11:6], 2'b0, vref[5:0]};
                VREF_HI: read_data = {2'b0, vref[47:42], 2'b0, vref[41:36], 2'b0, vref[35:30], 2'b0, vref[29:24]};
                START:   read_data = {4'b0, start_pole, 2'b0, start_amp, 2'b0, start_h1, 1'b0, start_dlev};
                MARKER:  read_data = {16'b0, marker};
                default: read_data = '0;
            endcase
        end
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn)  prdata <= '0;
        else if (read) prdata <= read_data;
    end

endmodule
