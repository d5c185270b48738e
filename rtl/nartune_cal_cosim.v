// nartune_cal with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module nartune_cal_cosim (
    input  wire [5:0]  digital_in,
    output wire [18:0] digital_out
);

    nartune_cal cal (
        .clk_ref(digital_in[5]),
        .clk_div(digital_in[4]),
        .rst_n(digital_in[3]),
        .start(digital_in[2]),
        .ready(digital_in[1]),
        .amp_high(digital_in[0]),
        .band(digital_out[18:15]),
        .tail(digital_out[14:10]),
        .hold(digital_out[9]),
        .done(digital_out[8]),
        .count(digital_out[7:0])
    );

endmodule
