// Shared constants and functions of the byte logic.
package dq_pkg;

    // SEQUENCER PHASES
    localparam logic [3:0] PHASE_IDLE   = 4'd0;
    localparam logic [3:0] PHASE_ZQ     = 4'd1;
    localparam logic [3:0] PHASE_READ   = 4'd2;
    localparam logic [3:0] PHASE_OFFSET = 4'd3;
    localparam logic [3:0] PHASE_CODES  = 4'd4;
    localparam logic [3:0] PHASE_ALIGN  = 4'd5;
    localparam logic [3:0] PHASE_ADAPT  = 4'd6;
    localparam logic [3:0] PHASE_PRBS   = 4'd7;
    localparam logic [3:0] PHASE_DONE   = 4'd8;
    localparam logic [3:0] PHASE_STOP   = 4'd9;

    // STATUS FLAGS
    localparam int FLAG_ZQ_TIMEOUT     = 0;
    localparam int FLAG_READ_TIMEOUT   = 1;
    localparam int FLAG_NO_STROBE      = 2;
    localparam int FLAG_DQ_TOGGLING    = 3;
    localparam int FLAG_OFFSET_TIMEOUT = 4;
    localparam int FLAG_CODES_TIMEOUT  = 5;
    localparam int FLAG_ALIGN_TIMEOUT  = 6;
    localparam int FLAG_ADAPT_TIMEOUT  = 7;
    localparam int FLAG_PRBS_TIMEOUT   = 8;

    // OPERATIONS ON THE READ CLOCK
    localparam logic [2:0] OP_ONES    = 3'd0;
    localparam logic [2:0] OP_MEASURE = 3'd1;
    localparam logic [2:0] OP_ALIGN   = 3'd2;
    localparam logic [2:0] OP_ADAPT   = 3'd3;
    localparam logic [2:0] OP_PRBS    = 3'd4;

    // Next 16 bits of PRBS7 (x^7 + x^6 + 1) after the last seven bits in history, history[6] the latest.
    // Bit 0 of the word is the earliest bit.
    function automatic logic [15:0] prbs7_word(input logic [6:0] history);
        logic [22:0] bits;
        bits[6:0] = history;
        for (int n = 7; n < 23; n++) bits[n] = bits[n-7] ^ bits[n-6];
        return bits[22:7];
    endfunction

    // Error slicer code: dLev + p h1 on the 4 mV grid, with h1 on its 2.4 mV grid (0.6 code per h1 code).
    // round(0.6 h1) is taken as (77 h1 + 64) / 128, which is exact for every h1 code.
    function automatic logic [6:0] error_code(input logic [6:0] dlev, input logic [5:0] h1, input logic negative);
        logic [12:0] scaled;
        logic [5:0] offset;
        logic [7:0] sum;
        scaled = 13'(h1) * 13'd77 + 13'd64;
        offset = scaled[12:7];
        if (negative) begin
            sum = (dlev > 7'(offset)) ? 8'(dlev) - 8'(offset) : 8'd0;
        end else begin
            sum = 8'(dlev) + 8'(offset);
        end
        return (sum > 8'd127) ? 7'd127 : sum[6:0];
    endfunction

    // Smallest block sum that moves a code: |sum| > 2 sqrt(N) for a block of N = 2^size votes.
    function automatic logic [6:0] dead_zone(input logic [3:0] size);
        case (size)
            4'd4:    return 7'd9;
            4'd5:    return 7'd12;
            4'd6:    return 7'd17;
            4'd7:    return 7'd23;
            4'd8:    return 7'd33;
            default: return 7'd46;
        endcase
    endfunction

endpackage
