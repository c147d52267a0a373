// Behavioural model of the MALOR front end, both ranges, fitted per corner.

`include "disciplines.vams"
`include "constants.vams"

module malor_afe(iin, outp, outn, rng, vdd, vss);
    inout iin, outp, outn, rng, vdd, vss;
    electrical iin, outp, outn, rng, vdd, vss;
    electrical y, z, shelved, hold, lag;

    // HIGH RANGE (rng low)
    parameter real tz_hi = 4.8e3 from (0:inf);      // mid-band transimpedance, ohm
    parameter real fn_hi = 600e6 from (0:inf);      // natural frequency of the pole pair, Hz
    parameter real q_hi = 0.6 from (0:inf);         // quality factor of the pole pair
    parameter real fhp_hi = 100e3 from (0:inf);     // offset loop unity-gain frequency, Hz
    parameter real fp_hi = 2e6 from (0:inf);        // offset loop second pole, Hz
    parameter real shelf_hi = 0 from (-1:inf);      // gain added below fs, as a fraction of tz
    parameter real fs_hi = 10e6 from (0:inf);       // corner of the shelf, Hz
    parameter real vos_hi = 0.0;                    // differential output offset, V
    parameter real vcm_hi = 1.37;                   // output common mode, V
    parameter real vlp_hi = 0.5 from (0:inf);       // positive differential swing limit, V
    parameter real vln_hi = 0.5 from (0:inf);       // negative differential swing limit, V
    parameter real rin_hi = 300 from (0:inf);       // closed-loop input resistance, ohm
    parameter real vin_hi = 0.65;                   // input level, V
    parameter real iw_hi = 3e-12 from [0:inf);      // white input noise current, A/rtHz
    parameter real en_hi = 1e-9 from [0:inf);       // input noise voltage across ct, V/rtHz
    parameter real kf_hi = 0 from [0:inf);          // flicker input noise current at 1 Hz, A^2/Hz
    parameter real skew_hi = 0 from (-1:1);         // rising edges faster by 1 + skew, falling by 1 - skew

    // LOW RANGE (rng high)
    parameter real tz_lo = 780 from (0:inf);
    parameter real fn_lo = 1.2e9 from (0:inf);
    parameter real q_lo = 0.6 from (0:inf);
    parameter real fhp_lo = 50e3 from (0:inf);
    parameter real fp_lo = 2e6 from (0:inf);
    parameter real shelf_lo = 0 from (-1:inf);
    parameter real fs_lo = 10e6 from (0:inf);
    parameter real vos_lo = 0.0;
    parameter real vcm_lo = 1.37;
    parameter real vlp_lo = 0.5 from (0:inf);
    parameter real vln_lo = 0.5 from (0:inf);
    parameter real rin_lo = 100 from (0:inf);
    parameter real vin_lo = 0.65;
    parameter real iw_lo = 6e-12 from [0:inf);
    parameter real en_lo = 1e-9 from [0:inf);
    parameter real kf_lo = 0 from [0:inf);
    parameter real skew_lo = 0 from (-1:1);

    // SHARED
    parameter real ct = 290e-15 from (0:inf);       // total input capacitance behind en, F
    parameter real rout = 10 from (0:inf);          // output resistance of each side, ohm
    parameter real vsel = 0.05 from (0:inf);        // width of the range selection, V
    parameter real vskew = 0.01 from (0:inf);       // error at which an edge reaches its full speed, V

    real sel, tz, wn, q, wu, wp, shelf, ws, vos, vcm, vlp, vln, rin, vin, iw, vnoise, kf, skew;
    real isense, isink, error, u, vd;

    // The state nodes carry their equations as currents scaled by cstate, so
    // every branch current stays near the circuit's own currents and ngspice's
    // absolute tolerances keep their meaning.
    localparam real cstate = 1e-12;
    localparam real rhold = 1e3;                    // sink current per volt on hold

    analog begin
        // RANGE SELECTION
        sel = 0.5 * (1 + tanh((V(rng, vss) - 0.5 * V(vdd, vss)) / vsel));
        tz = tz_hi + sel * (tz_lo - tz_hi);
        wn = `M_TWO_PI * (fn_hi + sel * (fn_lo - fn_hi));
        q = q_hi + sel * (q_lo - q_hi);
        wu = `M_TWO_PI * (fhp_hi + sel * (fhp_lo - fhp_hi));
        wp = `M_TWO_PI * (fp_hi + sel * (fp_lo - fp_hi));
        shelf = shelf_hi + sel * (shelf_lo - shelf_hi);
        ws = `M_TWO_PI * (fs_hi + sel * (fs_lo - fs_hi));
        vos = vos_hi + sel * (vos_lo - vos_hi);
        vcm = vcm_hi + sel * (vcm_lo - vcm_hi);
        vlp = vlp_hi + sel * (vlp_lo - vlp_hi);
        vln = vln_hi + sel * (vln_lo - vln_hi);
        rin = rin_hi + sel * (rin_lo - rin_hi);
        vin = vin_hi + sel * (vin_lo - vin_hi);
        iw = iw_hi + sel * (iw_lo - iw_hi);
        vnoise = en_hi + sel * (en_lo - en_hi);
        kf = kf_hi + sel * (kf_lo - kf_hi);
        skew = skew_hi + sel * (skew_lo - skew_hi);

        // INPUT
        isense = (V(iin, vss) - vin) / rin;
        isink = V(lag) / rhold;
        I(iin, vss) <+ isense + isink;

        // POLE PAIR
        // The natural frequency follows the sign of the error, so rising and falling edges differ in large
        // signals. At the operating point the error and V(z) are zero, so the small-signal response is unchanged.
        error = tz * isense - V(y);
        wn = wn * (1 + skew * tanh(error / vskew));
        I(y) <+ cstate * (ddt(V(y)) - wn * V(z));
        I(z) <+ cstate * (ddt(V(z)) - wn * (error - V(z) / q));

        // SHELF
        I(shelved) <+ cstate * (ddt(V(shelved)) - ws * (V(y) - V(shelved)));
        u = V(y) + shelf * V(shelved);

        // SWING LIMITS
        if (u >= 0)
            vd = vlp * tanh(u / vlp);
        else
            vd = vln * tanh(u / vln);

        // OFFSET LOOP
        // The integrator settles where vd equals vos, and its unity-gain
        // frequency through tz is the high-pass corner of the response.
        I(hold) <+ cstate * (ddt(V(hold)) - wu * rhold / tz * (vd - vos));
        I(lag) <+ cstate * (ddt(V(lag)) - wp * (V(hold) - V(lag)));

        // OUTPUTS
        I(outp, vss) <+ (V(outp, vss) - vcm - 0.5 * vd) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + 0.5 * vd) / rout;

        // INPUT NOISE
        // The noise of en across ct is written as a current density rising with
        // f^2. Carried through ddt of an internal node it is lost, and ngspice's
        // .noise of the compiled model reads zero for it.
        I(iin, vss) <+ white_noise(iw * iw, "white");
        I(iin, vss) <+ flicker_noise(kf, 1, "flicker");
        I(iin, vss) <+ flicker_noise(pow(`M_TWO_PI * ct * vnoise, 2), -2, "rising");
    end
endmodule
