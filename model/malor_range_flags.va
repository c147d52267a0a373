// Behavioural model of the range detector: the sink's copy as the loop's low-pass of the photocurrent, two thresholds.

`include "disciplines.vams"
`include "constants.vams"

module malor_range_flags(a, b, rng, up, down, vdd, vss);
    inout a, b;
    input rng, vdd, vss;
    output up, down;
    electrical a, b, rng, up, down, vdd, vss;
    electrical mean;

    parameter real i_up = 45e-6 from (0:inf);       // up asserted above this mean photocurrent, A
    parameter real i_down = 20e-6 from (0:inf);     // down asserted below this mean photocurrent, A
    parameter real fhp_hi = 100e3 from (0:inf);     // offset loop corner, high range, Hz
    parameter real fhp_lo = 50e3 from (0:inf);      // offset loop corner, low range, Hz
    parameter real vsel = 0.05 from (0:inf);        // width of the range selection, V
    parameter real tedge = 1e-9 from (0:inf);       // flag edges, s

    // The mean node carries the sink current as a voltage of 1 V per ampere, scaled by cstate so that its branch
    // current stays near the circuit's own currents
    localparam real cstate = 1e-12;
    // A zero-volt branch between terminals does not survive node collapsing, so the sense is a small resistor
    localparam real rsense = 1e-3;
    real sel, wu, isense, above_up, below_down;

    analog begin
        // PHOTOCURRENT SENSE
        isense = V(a, b) / rsense;
        I(a, b) <+ isense;

        // SINK COPY
        // The loop settles as one pole at its unity-gain frequency, and the sink follows the mean with it
        sel = 0.5 * (1 + tanh((V(rng, vss) - 0.5 * V(vdd, vss)) / vsel));
        wu = `M_TWO_PI * (fhp_hi + sel * (fhp_lo - fhp_hi));
        I(mean) <+ cstate * (V(mean) - isense);
        I(mean) <+ ddt(cstate * V(mean) / wu);

        // COMPARATORS
        above_up = V(mean) > i_up ? 1 : 0;
        below_down = V(mean) < i_down ? 1 : 0;
        V(up, vss) <+ transition(above_up, 0, tedge) * V(vdd, vss);
        V(down, vss) <+ transition(below_down, 0, tedge) * V(vdd, vss);
    end
endmodule
