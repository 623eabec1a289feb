// Gearbox of one lane: eight bits at 200 MHz to an aligned 16-bit word, with the marker search.
module dq_gearbox (
    input  logic        clk,
    input  logic        rst_n,

    // FROM THE SLICE
    input  logic [3:0]  even,           // q0 the earliest
    input  logic [3:0]  odd,
    input  logic [3:0]  err,

    // CONTROL
    input  logic        emit,           // this cycle closes a 16-bit word
    input  logic        search,         // level: search for the marker
    input  logic [15:0] marker,

    // ALIGNED WORD
    output logic [15:0] word,
    output logic        word_valid,
    output logic        aligned,
    output logic        order,          // the odd sample comes first in each pair
    output logic [3:0]  slip,

    // TIME-ORDERED STREAM FOR THE ADAPTATION, BIT 0 THE EARLIEST
    output logic [7:0]  stream,
    output logic [7:0]  stream_err,     // error samples at the places of their own bits
    output logic [7:0]  stream_even     // places of the clk0 samples
);

    localparam int HITS = 4;

    logic [3:0] even_in, odd_in, err_in;
    logic [3:0] even_history [3];
    logic [3:0] odd_history [3];
    logic [1:0] hits;
    logic       searching;

    // INPUT REGISTERS AND HISTORY
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_in <= '0;
            odd_in  <= '0;
            err_in  <= '0;
            for (int k = 0; k < 3; k++) begin
                even_history[k] <= '0;
                odd_history[k]  <= '0;
            end
        end else begin
            even_in <= even;
            odd_in  <= odd;
            err_in  <= err;
            even_history[0] <= even_in;
            odd_history[0]  <= odd_in;
            for (int k = 1; k < 3; k++) begin
                even_history[k] <= even_history[k-1];
                odd_history[k]  <= odd_history[k-1];
            end
        end
    end

    // PAIRS IN TIME ORDER
    // Word k of the window is the interleave of the words k cycles old, with the sample that comes first in
    // each pair at the lower bit.
    logic [3:0] first [4];
    logic [3:0] second [4];
    logic [7:0] pairs [4];
    logic [31:0] window;
    logic [15:0] candidate;

    assign first[0]  = order ? odd_in : even_in;
    assign second[0] = order ? even_in : odd_in;
    for (genvar k = 1; k < 4; k++) begin : older
        assign first[k]  = order ? odd_history[k-1] : even_history[k-1];
        assign second[k] = order ? even_history[k-1] : odd_history[k-1];
    end
    for (genvar k = 0; k < 4; k++) begin : interleave
        assign pairs[k] = {second[k][3], first[k][3], second[k][2], first[k][2],
                           second[k][1], first[k][1], second[k][0], first[k][0]};
    end

    assign window      = {pairs[0], pairs[1], pairs[2], pairs[3]};
    assign candidate   = window[{1'b0, slip} +: 16];
    assign stream      = pairs[0];
    assign stream_even = order ? 8'haa : 8'h55;
    assign stream_err  = order ? {err_in[3], 1'b0, err_in[2], 1'b0, err_in[1], 1'b0, err_in[0], 1'b0}
                               : {1'b0, err_in[3], 1'b0, err_in[2], 1'b0, err_in[1], 1'b0, err_in[0]};

    // MARKER SEARCH
    // Every order and slip is tried in turn, one a word. The marker repeats every word, so a candidate holds
    // it in HITS words running only at the right place. The comparison is registered at the word's end and
    // acted on in the cycle after, before the next word ends.
    logic match, compared;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            order     <= 1'b0;
            slip      <= '0;
            hits      <= '0;
            aligned   <= 1'b0;
            searching <= 1'b0;
            match     <= 1'b0;
            compared  <= 1'b0;
        end else begin
            match    <= candidate == marker;
            compared <= emit && searching;
            if (!search) begin
                hits      <= '0;
                searching <= 1'b0;
            end else if (!searching) begin
                searching <= 1'b1;
                aligned   <= 1'b0;
            end else if (compared) begin
                if (match) begin
                    hits    <= (hits == 2'(HITS - 1)) ? hits : hits + 2'd1;
                    aligned <= aligned || hits == 2'(HITS - 1);
                end else begin
                    hits    <= '0;
                    aligned <= 1'b0;
                    {order, slip} <= {order, slip} + 5'd1;
                end
            end
        end
    end

    // WORD OUTPUT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word_valid <= emit;
            if (emit) word <= candidate;
        end
    end

endmodule
