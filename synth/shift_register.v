// Four-bit shift register, rising clock, active-low asynchronous reset
module shift_register (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       serial_in,
    output wire       serial_out,
    output reg  [3:0] stages
);
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            stages <= 4'b0;
        else
            stages <= {stages[2:0], serial_in};

    assign serial_out = stages[3];
endmodule
