// ZQ calibration: successive approximation of the termination code against the ZQ resistor, then a bracket check.
module dq_zq_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,           // pulse
    input  logic       abort,
    input  logic [7:0] settle,          // cycles from a code change to the comparison
    input  logic       cmp,             // from zq_cal, asynchronous: 1 when the replica is the stronger
    output logic [5:0] zq_code,
    output logic [5:0] term_code,
    output logic       busy,
    output logic       done,            // pulse
    output logic [7:0] restarts
);

    // CROSSINGS
    // cmp -> clk: two-flop synchroniser (dq_sync). The code is held for settle cycles before cmp is read, so
    // the comparator has settled and the synchroniser's two cycles are inside that wait.

    typedef enum logic [2:0] {IDLE, SEARCH, LOWER, UPPER} state_t;

    state_t     state;
    logic       cmp_sync;
    logic [7:0] wait_count;
    logic [2:0] bit_index;
    logic [5:0] found;

    dq_sync compare_sync (.clk(clk), .rst_n(rst_n), .d(cmp), .q(cmp_sync));

    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            zq_code    <= 6'd32;
            term_code  <= 6'd32;
            wait_count <= '0;
            bit_index  <= '0;
            found      <= '0;
            done       <= 1'b0;
            restarts   <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        state      <= SEARCH;
                        found      <= '0;
                        bit_index  <= 3'd5;
                        zq_code    <= 6'd32;
                        wait_count <= settle;
                        restarts   <= '0;
                    end

                    // One bit a step from the MSB: set it, and clear it again when the replica is too strong.
                    SEARCH: if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else begin
                        found      <= cmp_sync ? found : zq_code;
                        wait_count <= settle;
                        if (bit_index == 0) begin
                            state   <= LOWER;
                            zq_code <= cmp_sync ? found : zq_code;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            zq_code   <= (cmp_sync ? found : zq_code) | (6'd1 << (bit_index - 3'd1));
                        end
                    end

                    // Bracket: weaker at the found code, stronger one code above it.
                    LOWER: if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else if (cmp_sync || found == 6'd63) begin
                        state      <= SEARCH;
                        restarts   <= (restarts == 8'hff) ? restarts : restarts + 8'd1;
                        found      <= '0;
                        bit_index  <= 3'd5;
                        zq_code    <= 6'd32;
                        wait_count <= settle;
                    end else begin
                        state      <= UPPER;
                        zq_code    <= found + 6'd1;
                        wait_count <= settle;
                    end

                    UPPER: if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else if (!cmp_sync) begin
                        state      <= SEARCH;
                        restarts   <= (restarts == 8'hff) ? restarts : restarts + 8'd1;
                        found      <= '0;
                        bit_index  <= 3'd5;
                        zq_code    <= 6'd32;
                        wait_count <= settle;
                    end else begin
                        state     <= IDLE;
                        term_code <= found;
                        zq_code   <= found;
                        done      <= 1'b1;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
