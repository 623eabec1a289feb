// Pole regressor weights, written by scripts/write_logic_case.py from the tt_025C_1v80 characterisation of
// tests/cases/logic_model_tt.json. Regenerate them with it rather than editing here.
package dq_pole_weights_pkg;

    localparam int TAPS = 24;
    localparam int WEIGHT_BITS = 3;
    localparam int TAP_COUNT_BITS = 5;
    localparam int SUM_BITS = 7;

    // Bit q of every weight, one plane of TAPS bits for each q. Bit k of a plane belongs to
    // d(n-3-(TAPS-1-k)), so a plane lines up with the decisions in time order.
    function automatic logic [WEIGHT_BITS*TAPS-1:0] pole_planes(input logic [3:0] pole);
        case (pole)
            4'd0: return 72'hc00000a00000d00000;  // 7 5 2 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd1: return 72'hc00000a00000f80000;  // 7 5 3 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd2: return 72'he00000d000008c0000;  // 7 6 4 2 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd3: return 72'he00000d80000b40000;  // 7 6 5 3 2 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd4: return 72'hf00000ec0000c30000;  // 7 7 6 4 2 2 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd5: return 72'hf00000ec00005b8000;  // 6 7 6 5 3 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd6: return 72'hf80000e6000075c000;  // 6 7 7 5 4 3 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd7: return 72'hfc0000f300006af000;  // 6 7 7 6 5 4 3 2 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0
            4'd8: return 72'hfe000071c000a93800;  // 5 6 7 6 5 4 4 3 2 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0
            4'd9: return 72'hff000078e000b49e00;  // 5 6 7 7 6 5 4 4 3 2 2 1 1 1 1 0 0 0 0 0 0 0 0 0
            4'd10: return 72'hff80007c78003a67c0;  // 4 6 7 7 7 6 5 4 4 3 3 2 2 1 1 1 1 1 0 0 0 0 0 0
            4'd11: return 72'hffc0007e3e0039b1f8;  // 4 6 7 7 7 6 6 5 5 4 3 3 2 2 2 1 1 1 1 1 1 0 0 0
            4'd12: return 72'h7ff000bf0f80dccc7f;  // 3 5 6 7 7 7 6 6 5 5 4 4 3 3 2 2 2 1 1 1 1 1 1 1
            4'd13: return 72'h7ffc00bf83f0de630f;  // 3 5 6 7 7 7 7 6 6 5 5 4 4 4 3 3 2 2 2 2 1 1 1 1
            4'd14: return 72'h7fff00bfe0ff8f18f0;  // 3 4 6 6 7 7 7 7 6 6 6 5 5 4 4 4 3 3 3 3 2 2 2 2
            4'd15: return 72'h7fffe09ff81f2f871f;  // 2 4 5 6 7 7 7 7 7 6 6 6 6 5 5 5 4 4 4 3 3 3 3 3
            default: return '0;
        endcase
    endfunction

    function automatic logic [SUM_BITS-1:0] pole_weight_sum(input logic [3:0] pole);
        case (pole)
            4'd0: return 7'd15;
            4'd1: return 7'd17;
            4'd2: return 7'd21;
            4'd3: return 7'd24;
            4'd4: return 7'd30;
            4'd5: return 7'd32;
            4'd6: return 7'd37;
            4'd7: return 7'd44;
            4'd8: return 7'd47;
            4'd9: return 7'd55;
            4'd10: return 7'd65;
            4'd11: return 7'd75;
            4'd12: return 7'd84;
            4'd13: return 7'd94;
            4'd14: return 7'd107;
            4'd15: return 7'd118;
            default: return '0;
        endcase
    endfunction

endpackage
