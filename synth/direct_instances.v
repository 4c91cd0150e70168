// Two-flop scan chain into a two-stage pipeline, every cell instantiated by name
module direct_instances (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       set_n,
    input  wire       scan_enable,
    input  wire       scan_in,
    input  wire [1:0] data_in,
    output wire       scan_out,
    output wire [1:0] scan_out_n,
    output wire [1:0] data_out,
    output wire [1:0] data_out_n
);
    wire [1:0] chain;

    sg13g2_sdfbbp_1 scan_first (
        .CLK(clk), .D(data_in[0]), .SCD(scan_in), .SCE(scan_enable),
        .RESET_B(reset_n), .SET_B(set_n), .Q(chain[0]), .Q_N(scan_out_n[0])
    );
    sg13g2_sdfbbp_1 scan_second (
        .CLK(clk), .D(data_in[1]), .SCD(chain[0]), .SCE(scan_enable),
        .RESET_B(reset_n), .SET_B(set_n), .Q(chain[1]), .Q_N(scan_out_n[1])
    );

    sg13g2_dfrbp_2 stage_first (
        .CLK(clk), .D(chain[1]), .RESET_B(reset_n), .Q(data_out[0]), .Q_N(data_out_n[0])
    );
    sg13g2_dfrbp_2 stage_second (
        .CLK(clk), .D(data_out[0]), .RESET_B(reset_n), .Q(data_out[1]), .Q_N(data_out_n[1])
    );

    assign scan_out = chain[1];
endmodule
