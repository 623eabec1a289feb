// Sequencer of the byte: calibration and training phases in order, each with its own time-out.
module dq_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // REGISTER BLOCK
    input  logic        start,          // pulse
    input  logic [6:0]  enable,         // zq, read, offset, codes, align, adapt, prbs
    input  logic        ready,          // the host has done what the phase waits for
    output logic        ready_clear,    // pulse
    input  logic [27:0] timeouts,       // 4 bits a phase in the order of enable: 2^(8 + field) cycles

    // ENGINES ON THIS CLOCK
    output logic        zq_start,
    output logic        zq_abort,
    input  logic        zq_done,
    output logic        offset_start,
    output logic        offset_abort,
    input  logic        offset_done,
    input  logic        offset_measure,
    input  logic [1:0]  offset_select,
    output logic        offset_measured,

    // REQUESTS TO THE READ CLOCK
    output logic        request,
    output logic [2:0]  operation,
    output logic [2:0]  argument,
    input  logic        acknowledge,    // asynchronous
    input  logic        all_ones,
    output logic        channel_busy,

    // STATE
    output logic [3:0]  phase,
    output logic        waiting,
    output logic [2:0]  lane,
    output logic [8:0]  flags,
    output logic        cal,            // offset calibration: termination off, inputs shorted, DFE codes at zero
    output logic        tail_hold       // tail amplitude at zero
);

    import dq_pkg::*;

    // CROSSINGS
    // acknowledge (clk_rd) -> clk: two-flop synchroniser (dq_sync). request, operation and argument go the
    // other way as a four-phase handshake: operation and argument are set before request rises and held until
    // the synchronised acknowledge is seen, and a new request waits until acknowledge has fallen again.

    logic        acknowledge_sync;
    logic [1:0]  step;
    logic [23:0] timer;
    logic [3:0]  exponent;
    logic        reached, expired;           // expired: reached in the cycle before, in the same phase
    logic        measure_pending;
    logic        channel_done;
    logic        ready_ok;

    dq_sync acknowledge_synchroniser (.clk(clk), .rst_n(rst_n), .d(acknowledge), .q(acknowledge_sync));

    // A ready bit left from the phase before is cleared one cycle after the phase changes, so it is not taken
    // while the clear is under way.
    assign ready_ok     = ready && !ready_clear;
    assign channel_busy = request || acknowledge_sync;
    assign channel_done = request && acknowledge_sync;
    assign waiting      = step == 2'd0 && (phase == PHASE_READ || phase == PHASE_CODES || phase == PHASE_ALIGN
                                           || phase == PHASE_ADAPT || phase == PHASE_PRBS);

    // CODES HELD FOR CALIBRATION
    // Registers, because each holds many codes on the read clock's side. They follow the phase a cycle late,
    // which the handshake to the read clock covers many times over.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal       <= 1'b0;
            tail_hold <= 1'b0;
        end else begin
            cal       <= phase == PHASE_OFFSET;
            tail_hold <= phase == PHASE_READ || phase == PHASE_OFFSET;
        end
    end

    // TIME-OUT
    // The timer is compared with the phase's limit in one cycle and acted on in the next, so a time-out comes one
    // cycle after its count. A phase that starts clears the comparison along with the timer.
    always_comb begin
        case (phase)
            PHASE_ZQ:     exponent = timeouts[3:0];
            PHASE_READ:   exponent = timeouts[7:4];
            PHASE_OFFSET: exponent = timeouts[11:8];
            PHASE_CODES:  exponent = timeouts[15:12];
            PHASE_ALIGN:  exponent = timeouts[19:16];
            PHASE_ADAPT:  exponent = timeouts[23:20];
            default:      exponent = timeouts[27:24];
        endcase
        reached = |(timer & ~((24'd1 << (5'd8 + 5'(exponent))) - 24'd1));
    end

    // The first enabled phase after the given one, or PHASE_DONE.
    function automatic logic [3:0] following(input logic [3:0] current, input logic [6:0] mask);
        logic [3:0] next;
        next = PHASE_DONE;
        for (int p = 7; p >= 1; p--)
            if (4'(p) > current && mask[p-1]) next = 4'(p);
        return next;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase           <= PHASE_IDLE;
            step            <= '0;
            timer           <= '0;
            expired         <= 1'b0;
            lane            <= '0;
            flags           <= '0;
            ready_clear     <= 1'b0;
            zq_start        <= 1'b0;
            zq_abort        <= 1'b0;
            offset_start    <= 1'b0;
            offset_abort    <= 1'b0;
            offset_measured <= 1'b0;
            measure_pending <= 1'b0;
            request         <= 1'b0;
            operation       <= OP_ONES;
            argument        <= '0;
        end else begin
            ready_clear     <= 1'b0;
            zq_start        <= 1'b0;
            zq_abort        <= 1'b0;
            offset_start    <= 1'b0;
            offset_abort    <= 1'b0;
            offset_measured <= 1'b0;
            timer           <= timer + 24'd1;
            expired         <= reached;
            if (channel_done) request <= 1'b0;

            if (phase == PHASE_IDLE || phase == PHASE_DONE || phase == PHASE_STOP) begin
                if (start && !channel_busy) begin
                    flags       <= '0;
                    phase       <= following(PHASE_IDLE, enable);
                    step        <= '0;
                    timer       <= '0;
                    expired     <= 1'b0;
                    ready_clear <= 1'b1;
                end

            // An expired phase stops the sequence with its flag, and its engine and request are dropped.
            end else if (expired) begin
                case (phase)
                    PHASE_ZQ:     flags[FLAG_ZQ_TIMEOUT] <= 1'b1;
                    PHASE_READ:   flags[step == 2'd0 ? FLAG_READ_TIMEOUT : FLAG_NO_STROBE] <= 1'b1;
                    PHASE_OFFSET: flags[FLAG_OFFSET_TIMEOUT] <= 1'b1;
                    PHASE_CODES:  flags[FLAG_CODES_TIMEOUT] <= 1'b1;
                    PHASE_ALIGN:  flags[FLAG_ALIGN_TIMEOUT] <= 1'b1;
                    PHASE_ADAPT:  flags[FLAG_ADAPT_TIMEOUT] <= 1'b1;
                    default:      flags[FLAG_PRBS_TIMEOUT] <= 1'b1;
                endcase
                phase           <= PHASE_STOP;
                zq_abort        <= 1'b1;
                offset_abort    <= 1'b1;
                request         <= 1'b0;
                measure_pending <= 1'b0;

            end else begin
                case (phase)
                    PHASE_ZQ: begin
                        if (step == 2'd0) begin
                            zq_start <= 1'b1;
                            step     <= 2'd1;
                        end else if (zq_done) begin
                            phase       <= following(phase, enable);
                            step        <= '0;
                            timer       <= '0;
                            expired     <= 1'b0;
                            ready_clear <= 1'b1;
                        end
                    end

                    // The host confirms a continuous all-ones read. The strobe must then answer the request
                    // (no answer is no strobe), and every sample of every lane must be a one.
                    PHASE_READ: begin
                        if (step == 2'd0 && ready_ok) begin
                            step <= 2'd1;
                        end else if (step == 2'd1 && !channel_busy) begin
                            request   <= 1'b1;
                            operation <= OP_ONES;
                            step      <= 2'd2;
                        end else if (step == 2'd2 && channel_done) begin
                            if (all_ones) begin
                                phase       <= following(phase, enable);
                                step        <= '0;
                                timer       <= '0;
                                expired     <= 1'b0;
                                ready_clear <= 1'b1;
                            end else begin
                                flags[FLAG_DQ_TOGGLING] <= 1'b1;
                                phase                   <= PHASE_STOP;
                            end
                        end
                    end

                    PHASE_OFFSET: begin
                        if (step == 2'd0) begin
                            offset_start <= 1'b1;
                            step         <= 2'd1;
                        end else if (offset_done) begin
                            phase       <= following(phase, enable);
                            step        <= '0;
                            timer       <= '0;
                            expired     <= 1'b0;
                            ready_clear <= 1'b1;
                        end else begin
                            if (offset_measure) begin
                                measure_pending <= 1'b1;
                                argument        <= {1'b0, offset_select};
                            end
                            if (measure_pending && !channel_busy) begin
                                request         <= 1'b1;
                                operation       <= OP_MEASURE;
                                measure_pending <= 1'b0;
                            end
                            if (channel_done) offset_measured <= 1'b1;
                        end
                    end

                    PHASE_CODES: begin
                        if (ready_ok) begin
                            phase       <= following(phase, enable);
                            step        <= '0;
                            timer       <= '0;
                            expired     <= 1'b0;
                            ready_clear <= 1'b1;
                        end
                    end

                    // Alignment of every lane at once, then adaptation and the PRBS check a lane at a time, each
                    // lane with the full time-out.
                    default: begin
                        if (step == 2'd0 && ready_ok) begin
                            step <= 2'd1;
                            lane <= '0;
                        end else if (step == 2'd1 && !channel_busy) begin
                            request   <= 1'b1;
                            operation <= (phase == PHASE_ALIGN) ? OP_ALIGN : (phase == PHASE_ADAPT) ? OP_ADAPT : OP_PRBS;
                            argument  <= lane;
                            step      <= 2'd2;
                        end else if (step == 2'd2 && channel_done) begin
                            if ((phase == PHASE_ADAPT || phase == PHASE_PRBS) && lane != 3'd7) begin
                                lane  <= lane + 3'd1;
                                step  <= 2'd1;
                                timer   <= '0;
                                expired <= 1'b0;
                            end else begin
                                phase       <= following(phase, enable);
                                step        <= '0;
                                timer       <= '0;
                                expired     <= 1'b0;
                                ready_clear <= 1'b1;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
