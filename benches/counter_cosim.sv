// Period counter for d_cosim
`timescale 1ns / 1ps

// ivlng maps the ports in order, inputs first and each vector from its top bit, so the
// instance line lists [osc_out enable rst_n clk] and [pass done count7 ... count0].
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
