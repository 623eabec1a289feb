// PRBS7 pattern generator, sixteen bits a cycle, bit 0 the earliest.
module dq_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [15:0] word
);

    import dq_pkg::*;

    logic [6:0]  history;
    logic [15:0] next;

    assign next = prbs7_word(history);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'h7f;
            word    <= '0;
        end else if (enable) begin
            word    <= next;
            history <= next[15:9];
        end
    end

endmodule
