// A scan flop into a flop whose D is left off
module missing_data (
    input  wire clk,
    input  wire reset_n,
    input  wire set_n,
    input  wire scan_enable,
    input  wire scan_in,
    input  wire data_in,
    output wire q,
    output wire q_n,
    output wire scan_q_n
);
    wire scan_q;

    sg13g2_sdfbbp_1 scan (
        .CLK(clk), .D(data_in), .SCD(scan_in), .SCE(scan_enable),
        .RESET_B(reset_n), .SET_B(set_n), .Q(scan_q), .Q_N(scan_q_n)
    );
    sg13g2_dfrbp_2 stage (
        .CLK(clk), .RESET_B(reset_n), .Q(q), .Q_N(q_n)
    );
endmodule
