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

    typedef enum logic [1:0] {IDLE, REQUEST, WAIT, UPDATE} state_t;

    // After each measurement one datapath visits the lanes in turn, a lane a cycle. Each lane's code under search
    // is held in work and written to the slicer's trim at every step.
    state_t     state;
    logic [2:0] slicer;
    logic [2:0] bit_index;
    logic       neighbour;              // the measurement is of the code beside the search's last one
    logic [2:0] lane;
    logic       walked;                 // every lane has been taken
    logic [5:0] trim [8][SLICERS];
    logic [5:0] work [8];
    logic [7:0] lowered, raised;        // how the neighbour lies from the search's last code
    logic [7:0] last_distance [8];      // of the search's last code

    // Distance of a count from half the samples.
    function automatic logic [7:0] distance(input logic [8:0] count);
        return 8'((count > HALF) ? count - HALF : HALF - count);
    endfunction

    always_comb begin
        for (int l = 0; l < 8; l++)
            for (int s = 0; s < SLICERS; s++)
                trims[l*30 + s*6 +: 6] = trim[l][s];
        cal_force = (busy && slicer < 3'd4) ? 4'b0001 << slicer : 4'b0000;
        select    = (slicer < 3'd2) ? 2'd0 : (slicer < 3'd4) ? 2'd1 : 2'd2;
    end

    assign busy = state != IDLE;

    // NEXT CODE OF THE LANE
    // A lane's count and codes are taken into registers in one cycle and its next code is written in the next.
    // A majority of ones means the trim pushes too far towards outp = 1, so the bit is cleared. The search ends
    // below the flip. Its other side is measured too, and the code whose count lies nearer half is kept, so the
    // trim rounds rather than truncates.
    logic       taken;                  // the registers below hold a lane
    logic [2:0] taken_lane;
    logic       over;
    logic [7:0] count_distance;
    logic [5:0] code;
    logic [7:0] taken_distance;
    logic       taken_lowered, taken_raised;
    logic [5:0] stepped, last_code, result;

    always_comb begin
        stepped   = code;
        last_code = taken_lowered ? code + 6'd1 : taken_raised ? code - 6'd1 : code;
        if (bit_index != 0) begin
            if (over) stepped[bit_index] = 1'b0;
            stepped[bit_index - 3'd1] = 1'b1;
        end else if (over) begin
            stepped = code - 6'd1;
        end else if (code != 6'd63) begin
            stepped = code + 6'd1;
        end
        if (!neighbour)                               result = stepped;
        else if (taken_distance <= count_distance)   result = last_code;
        else                                          result = code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            taken          <= 1'b0;
            taken_lane     <= '0;
            over           <= 1'b0;
            count_distance <= '0;
            code           <= '0;
            taken_distance <= '0;
            taken_lowered  <= 1'b0;
            taken_raised   <= 1'b0;
        end else begin
            taken          <= state == UPDATE && !walked && !abort;
            taken_lane     <= lane;
            over           <= ones[lane*9 +: 9] > HALF;
            count_distance <= distance(ones[lane*9 +: 9]);
            code           <= work[lane];
            taken_distance <= last_distance[lane];
            taken_lowered  <= lowered[lane];
            taken_raised   <= raised[lane];
        end
    end

    // CODES
    // A search starts every lane at mid code. The last lane's update of a slicer starts the next slicer.
    logic       opening;
    logic [2:0] opened;

    always_comb begin
        opening = 1'b0;
        opened  = slicer + 3'd1;
        if (state == IDLE && start && !abort) begin
            opening = 1'b1;
            opened  = '0;
        end else if (taken && taken_lane == 3'd7 && neighbour && slicer != 3'(SLICERS - 1) && !abort) begin
            opening = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int l = 0; l < 8; l++) begin
                work[l] <= 6'd32;
                for (int s = 0; s < SLICERS; s++) trim[l][s] <= 6'd32;
            end
        end else begin
            for (int l = 0; l < 8; l++) begin
                if (opening)                                           work[l] <= 6'd32;
                else if (taken && !abort && taken_lane == 3'(l))       work[l] <= result;
                for (int s = 0; s < SLICERS; s++) begin
                    if (taken && !abort && taken_lane == 3'(l) && slicer == 3'(s)) trim[l][s] <= result;
                    else if (opening && opened == 3'(s))                          trim[l][s] <= 6'd32;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            slicer    <= '0;
            bit_index <= '0;
            neighbour <= 1'b0;
            lane      <= '0;
            walked    <= 1'b0;
            measure   <= 1'b0;
            done      <= 1'b0;
            lowered   <= '0;
            raised    <= '0;
            for (int l = 0; l < 8; l++) last_distance[l] <= '0;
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
                        neighbour <= 1'b0;
                    end

                    REQUEST: begin
                        state   <= WAIT;
                        measure <= 1'b1;
                    end

                    WAIT: if (measured) begin
                        state  <= UPDATE;
                        lane   <= '0;
                        walked <= 1'b0;
                    end

                    UPDATE: begin
                        if (!walked) begin
                            lane   <= lane + 3'd1;
                            walked <= lane == 3'd7;
                        end
                        if (taken && !neighbour && bit_index == 0) begin
                            lowered[taken_lane]       <= over;
                            raised[taken_lane]        <= !over && code != 6'd63;
                            last_distance[taken_lane] <= count_distance;
                        end
                        if (taken && taken_lane == 3'd7) begin
                            state <= REQUEST;
                            if (!neighbour) begin
                                if (bit_index != 0) bit_index <= bit_index - 3'd1;
                                else                neighbour <= 1'b1;
                            end else if (slicer != 3'(SLICERS - 1)) begin
                                slicer    <= slicer + 3'd1;
                                bit_index <= 3'd5;
                                neighbour <= 1'b0;
                            end else begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
