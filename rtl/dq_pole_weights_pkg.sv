// Pole regressor weights, written by scripts/write_logic_case.py from the tt_025C_1v80 characterisation of
// tests/cases/logic_model_tt.json. Regenerate them with it rather than editing here.
package dq_pole_weights_pkg;

    localparam int TAPS = 24;
    localparam int WEIGHT_BITS = 3;
    localparam int TAP_COUNT_BITS = 5;
    localparam int SUM_BITS = 8;

    // Bit q of every weight, one plane of TAPS bits for each q. Bit k of a plane belongs to
    // d(n-3-(TAPS-1-k)), so a plane lines up with the decisions in time order.
    function automatic logic [WEIGHT_BITS*TAPS-1:0] pole_planes(input logic [3:0] pole);
        case (pole)
            4'd0: return 72'h780000f60000e5c000;  // 3 7 7 6 4 3 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd1: return 72'h7c0000f30000aae000;  // 3 6 7 6 5 4 3 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
            4'd2: return 72'h7e0000f9c000b53800;  // 3 6 7 7 6 5 4 3 2 2 1 1 1 0 0 0 0 0 0 0 0 0 0 0
            4'd3: return 72'h7e0000b9c00075bc00;  // 2 5 7 7 6 5 4 3 3 2 1 1 1 1 0 0 0 0 0 0 0 0 0 0
            4'd4: return 72'h7f8000bc70007a4f80;  // 2 5 7 7 7 6 5 4 4 3 2 2 1 1 1 1 1 0 0 0 0 0 0 0
            4'd5: return 72'h7fc000be3c005933e0;  // 2 5 6 7 7 6 6 5 4 4 3 3 2 2 1 1 1 1 1 0 0 0 0 0
            4'd6: return 72'h7fe000bf1e001c99f8;  // 2 4 6 7 7 7 6 6 5 4 4 3 3 2 2 1 1 1 1 1 1 0 0 0
            4'd7: return 72'h7ff800bf87c01e663f;  // 2 4 6 7 7 7 7 6 6 5 5 4 4 3 3 2 2 2 1 1 1 1 1 1
            4'd8: return 72'h3ffc005fc3f8ef3387;  // 1 3 5 6 7 7 7 7 6 6 5 5 4 4 3 3 3 2 2 2 2 1 1 1
            4'd9: return 72'h3fff005fe0feef9ce1;  // 1 3 5 6 7 7 7 7 7 6 6 5 5 5 4 4 3 3 3 2 2 2 2 1
            4'd10: return 72'h3fffe05ff81fc7c71c;  // 1 3 4 6 6 7 7 7 7 7 6 6 6 5 5 5 4 4 4 3 3 3 2 2
            4'd11: return 72'h3ffffc4ffe03d7e1c3;  // 1 3 4 5 6 7 7 7 7 7 7 6 6 6 6 5 5 5 4 4 4 4 3 3
            4'd12: return 72'h3fffff4fff8093f878;  // 1 2 4 5 6 6 7 7 7 7 7 7 7 6 6 6 6 5 5 5 5 4 4 4
            4'd13: return 72'h1fffff67fff0a9fe0f;  // 1 2 3 4 5 6 6 7 7 7 7 7 7 7 7 6 6 6 6 6 5 5 5 5
            4'd14: return 72'h1fffff67fffea8ffc1;  // 1 2 3 4 5 6 6 6 7 7 7 7 7 7 7 7 7 7 6 6 6 6 6 5
            4'd15: return 72'h1fffff63ffffa47ff8;  // 1 2 3 4 4 5 6 6 6 7 7 7 7 7 7 7 7 7 7 7 7 6 6 6
            default: return '0;
        endcase
    endfunction

    function automatic logic [SUM_BITS-1:0] pole_weight_sum(input logic [3:0] pole);
        case (pole)
            4'd0: return 8'd35;
            4'd1: return 8'd39;
            4'd2: return 8'd48;
            4'd3: return 8'd48;
            4'd4: return 8'd59;
            4'd5: return 8'd67;
            4'd6: return 8'd74;
            4'd7: return 8'd88;
            4'd8: return 8'd93;
            4'd9: return 8'd103;
            4'd10: return 8'd113;
            4'd11: return 8'd122;
            4'd12: return 8'd129;
            4'd13: return 8'd133;
            4'd14: return 8'd138;
            4'd15: return 8'd139;
            default: return '0;
        endcase
    endfunction

endpackage
