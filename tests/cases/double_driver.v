// Two flops whose Q outputs drive the same net
module double_driver (
    input  wire clk,
    input  wire reset_n,
    input  wire [1:0] data_in,
    output wire q,
    output wire [1:0] q_n
);
    sg13g2_dfrbp_2 first (
        .CLK(clk), .D(data_in[0]), .RESET_B(reset_n), .Q(q), .Q_N(q_n[0])
    );
    sg13g2_dfrbp_2 second (
        .CLK(clk), .D(data_in[1]), .RESET_B(reset_n), .Q(q), .Q_N(q_n[1])
    );
endmodule
