// Period counter in ngspice's d_cosim
//
// ivlng connects the ports of the one top-level module in port order, inputs first,
// each vector from its most significant bit, so the instance line lists
// [osc_out enable rst_n clk] into inputs and [pass done count7 ... count0] out of outputs.
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

    period_counter counter (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .enable(inputs[2]),
        .osc_out(inputs[3]),
        .count(outputs[7:0]),
        .done(outputs[8]),
        .pass(outputs[9])
    );

endmodule
