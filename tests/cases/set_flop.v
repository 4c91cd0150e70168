// A flop with an active-low asynchronous set, which no cell of ours has
module set_flop (
    input  wire clk,
    input  wire set_n,
    input  wire d,
    output reg  q
);
    always @(posedge clk or negedge set_n)
        if (!set_n)
            q <= 1'b1;
        else
            q <= d;
endmodule
