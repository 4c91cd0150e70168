// Direct instances beside a behavioural flop, which a linked design must not hold
module linked_flop (
    input  wire clk,
    input  wire reset_n,
    input  wire set_n,
    input  wire scan_enable,
    input  wire scan_in,
    input  wire data_in,
    output wire q_n,
    output wire stage_n,
    output reg  q
);
    wire scan_q, stage_q;

    sg13g2_sdfbbp_1 scan (
        .CLK(clk), .D(data_in), .SCD(scan_in), .SCE(scan_enable),
        .RESET_B(reset_n), .SET_B(set_n), .Q(scan_q), .Q_N(q_n)
    );
    sg13g2_dfrbp_2 stage (
        .CLK(clk), .D(scan_q), .RESET_B(reset_n), .Q(stage_q), .Q_N(stage_n)
    );

    always @(posedge clk)
        q <= stage_q;
endmodule
