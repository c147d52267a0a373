// Wrapper of the range controller for ngspice's d_cosim through Icarus, with one input and one output vector.
`timescale 1ns / 1ps

module malor_range_ctrl_cosim (
    input  logic [5:0] inputs,  // {clk, rst_n, auto, rng_pin, up, down}
    output logic [0:0] outputs  // {range}
);

    // The netlist lists the vector MSB first, so its first input net is inputs[5]
    malor_range_ctrl controller (
        .clk(inputs[5]),
        .rst_n(inputs[4]),
        .auto(inputs[3]),
        .rng_pin(inputs[2]),
        .up(inputs[1]),
        .down(inputs[0]),
        .range(outputs[0])
    );

endmodule
