// Two-bit latch pipeline, stages open alternately while enable is high and low
module latch_pipeline (
    input  wire       enable,
    input  wire       reset_n,
    input  wire [1:0] data_in,
    output wire [1:0] data_out
);
    reg [1:0] first_high, first_low, second_high, second_low;

    always_latch
        if (enable)
            first_high = data_in;

    // The low stages keep their reset: without one, dfflibmap maps them onto
    // sg13g2_dlhq_1 behind an inverter rather than onto sg13g2_dllrq_1.
    always_latch
        if (!reset_n)
            first_low = 2'b0;
        else if (!enable)
            first_low = first_high;

    always_latch
        if (enable)
            second_high = first_low;

    always_latch
        if (!reset_n)
            second_low = 2'b0;
        else if (!enable)
            second_low = second_high;

    assign data_out = second_low;
endmodule
