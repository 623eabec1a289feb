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
            4'd2: return 72'he00000d00000880000;  // 7 6 4 2 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd3: return 72'he00000d00000bc0000;  // 7 6 5 3 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd4: return 72'he00000d80000f60000;  // 7 7 5 3 2 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd5: return 72'hf00000ec0000cb0000;  // 7 7 6 4 3 2 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd6: return 72'hf80000e60000f18000;  // 7 7 7 5 4 2 2 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd7: return 72'hf80000f6000065c000;  // 6 7 7 6 4 3 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd8: return 72'hfc0000f300002ae000;  // 6 6 7 6 5 4 3 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd9: return 72'hfc0000738000aa7000;  // 5 6 7 6 5 4 3 2 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0
            4'd10: return 72'hfe000079c000a53c00;  // 5 6 7 6 6 5 4 3 2 2 1 1 1 1 0 0 0 0 0 0 0 0 0 0
            4'd11: return 72'hff00003cf00072cf00;  // 4 5 7 7 6 6 5 4 3 3 2 2 1 1 1 1 0 0 0 0 0 0 0 0
            4'd12: return 72'hff80003e78007967c0;  // 4 5 7 7 7 6 6 5 4 3 3 2 2 1 1 1 1 1 0 0 0 0 0 0
            4'd13: return 72'hffc0003e3e0079b1f8;  // 4 5 7 7 7 6 6 5 5 4 3 3 2 2 2 1 1 1 1 1 1 0 0 0
            4'd14: return 72'h7fe000bf1f808cdc7f;  // 3 4 6 6 7 7 6 6 5 5 4 3 3 3 2 2 2 1 1 1 1 1 1 1
            4'd15: return 72'h7ff800bf87f08e670f;  // 3 4 6 6 7 7 7 6 6 5 5 4 4 3 3 3 2 2 2 2 1 1 1 1
            default: return '0;
        endcase
    endfunction

    function automatic logic [SUM_BITS-1:0] pole_weight_sum(input logic [3:0] pole);
        case (pole)
            4'd0: return 7'd15;
            4'd1: return 7'd17;
            4'd2: return 7'd20;
            4'd3: return 7'd23;
            4'd4: return 7'd26;
            4'd5: return 7'd31;
            4'd6: return 7'd36;
            4'd7: return 7'd38;
            4'd8: return 7'd42;
            4'd9: return 7'd43;
            4'd10: return 7'd50;
            4'd11: return 7'd58;
            4'd12: return 7'd66;
            4'd13: return 7'd74;
            4'd14: return 7'd81;
            4'd15: return 7'd91;
            default: return '0;
        endcase
    endfunction

endpackage
