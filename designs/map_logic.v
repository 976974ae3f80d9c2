// Logic for the mapping check
`timescale 1ns / 1ps
module map_logic (data, enable_n, mode, data_gated_n, enable, mode_out);
    input data;
    input enable_n;
    input mode;
    output data_gated_n;
    output enable;
    output mode_out;

    // enable, active low at the port
    assign enable = ~enable_n;

    // data, gated by the enable
    assign data_gated_n = ~(data & enable);

    // mode, passed through
    assign mode_out = mode;
endmodule
