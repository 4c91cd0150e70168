// One scan flop whose set pin is misspelled SET
module wrong_port (
    input  wire clk,
    input  wire reset_n,
    input  wire set_n,
    input  wire scan_enable,
    input  wire scan_in,
    input  wire data_in,
    output wire q,
    output wire q_n
);
    sg13g2_sdfbbp_1 scan (
        .CLK(clk), .D(data_in), .SCD(scan_in), .SCE(scan_enable),
        .RESET_B(reset_n), .SET(set_n), .Q(q), .Q_N(q_n)
    );
endmodule
