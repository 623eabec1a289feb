// Slicer offset calibration: a trim search for each slicer in turn, on every lane at once.
module dq_offset_cal (
    input  logic           clk,
    input  logic           rst_n,
    input  logic           start,       // pulse
    input  logic           abort,

    // MEASUREMENT ON THE READ CLOCK
    output logic           measure,     // pulse
    output logic [1:0]     select,      // 0 even, 1 odd, 2 error demultiplexer
    input  logic           measured,    // pulse
    input  logic [8*9-1:0] ones,        // ones among 256 samples of each lane

    output logic [3:0]     cal_force,
    output logic [8*30-1:0] trims,      // each lane: ep, em, op, om, err, 6 bits each from bit 0
    output logic           busy,
    output logic           done         // pulse
);

    localparam int SLICERS = 5;
    localparam logic [8:0] HALF = 9'd128;

    typedef enum logic [1:0] {IDLE, REQUEST, WAIT, NEIGHBOUR} state_t;

    state_t     state;
    logic [2:0] slicer;
    logic [2:0] bit_index;
    logic [5:0] trim [8][SLICERS];
    logic [5:0] probe [8];              // last code of the search and its count
    logic [8:0] probe_ones [8];

    // Distance of a count from half the samples.
    function automatic logic [8:0] distance(input logic [8:0] count);
        return (count > HALF) ? count - HALF : HALF - count;
    endfunction

    always_comb begin
        for (int lane = 0; lane < 8; lane++)
            for (int s = 0; s < SLICERS; s++)
                trims[lane*30 + s*6 +: 6] = trim[lane][s];
        cal_force = (busy && slicer < 3'd4) ? 4'b0001 << slicer : 4'b0000;
        select    = (slicer < 3'd2) ? 2'd0 : (slicer < 3'd4) ? 2'd1 : 2'd2;
    end

    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            slicer    <= '0;
            bit_index <= '0;
            measure   <= 1'b0;
            done      <= 1'b0;
            for (int lane = 0; lane < 8; lane++) begin
                probe[lane]      <= '0;
                probe_ones[lane] <= '0;
                for (int s = 0; s < SLICERS; s++) trim[lane][s] <= 6'd32;
            end
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        state     <= REQUEST;
                        slicer    <= '0;
                        bit_index <= 3'd5;
                        for (int lane = 0; lane < 8; lane++) trim[lane][0] <= 6'd32;
                    end

                    REQUEST: begin
                        state   <= WAIT;
                        measure <= 1'b1;
                    end

                    // A majority of ones means the trim pushes too far towards outp = 1, so the bit is cleared.
                    WAIT: if (measured) begin
                        for (int lane = 0; lane < 8; lane++) begin
                            if (ones[lane*9 +: 9] > HALF) trim[lane][slicer][bit_index] <= 1'b0;
                            if (bit_index != 0) trim[lane][slicer][bit_index - 3'd1] <= 1'b1;
                        end
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 3'd1;
                            state     <= REQUEST;
                        end else begin
                            // The search ends below the flip. Its other side is measured too, and the code whose
                            // count lies nearer half is kept, so the trim rounds rather than truncates.
                            for (int lane = 0; lane < 8; lane++) begin
                                probe[lane]      <= trim[lane][slicer];
                                probe_ones[lane] <= ones[lane*9 +: 9];
                                if (ones[lane*9 +: 9] > HALF)       trim[lane][slicer] <= trim[lane][slicer] - 6'd1;
                                else if (trim[lane][slicer] != 63) trim[lane][slicer] <= trim[lane][slicer] + 6'd1;
                            end
                            state <= NEIGHBOUR;
                            measure <= 1'b1;
                        end
                    end

                    NEIGHBOUR: if (measured) begin
                        for (int lane = 0; lane < 8; lane++) begin
                            if (distance(probe_ones[lane]) <= distance(ones[lane*9 +: 9])) trim[lane][slicer] <= probe[lane];
                            if (slicer != 3'(SLICERS - 1)) trim[lane][slicer + 3'd1] <= 6'd32;
                        end
                        if (slicer != 3'(SLICERS - 1)) begin
                            slicer    <= slicer + 3'd1;
                            bit_index <= 3'd5;
                            state     <= REQUEST;
                        end else begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
