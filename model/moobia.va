// -----------------------------------------------------------------------------
// moobia.va: behavioural model of the MOOBIA amplifier
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module moobia_model(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical source, lowpassed, bandpassed, slow, squared, shift;

    // fitted at each corner
    parameter real gain        = 100     from (0:inf);    // midband, V/V
    parameter real f_hp        = 0.7     from (0:inf);    // high-pass pole, Hz
    parameter real f_lp        = 15e3    from (0:inf);    // low-pass pole, Hz
    parameter real white       = 1e-14   from [0:inf);    // input noise, V^2/Hz
    parameter real flicker     = 1e-13   from [0:inf);    // input noise at 1 Hz, V^2/Hz
    parameter real a2          = 0;                       // second order, 1/V of output
    parameter real a3          = 0;                       // third order, 1/V^2 of output
    parameter real x_sat       = 10      from (0:inf);    // restoring swing above rest, V
    parameter real rectify     = 0;                       // shift over fast mean square, 1/V
    parameter real shift_max   = 10      from (0:inf);    // largest rectified shift, V
    parameter real v_rest      = 0.6;                     // output rest above vss, V
    parameter real v_low       = 0.25    from (0:inf);    // swing below rest, V
    parameter real v_high      = 0.25    from (0:inf);    // swing above rest, V
    parameter real i_supply    = 11e-6   from [0:inf);    // supply current, A

    // fixed by the design
    parameter real c_in        = 20e-12  from [0:inf);    // each input to vss, F
    parameter real r_out       = 1e3     from (0:inf);    // output resistance, ohm
    parameter real r_bias      = 500e3   from (0:inf);    // ibias pin to vdd, ohm
    parameter real knee        = 10e-3   from (0:inf);    // knee width of the limits, V
    parameter real x_max       = 1       from (0:inf);    // reach of the polynomial, V
    parameter real f_ripple    = 5       from (0:inf);    // fast and slow swing split, Hz

    real x, y, high_side, spread, restoring, drive, shaped, over, under;

    analog begin
        // inputs and bias pins
        I(inp, vss)   <+ c_in * ddt(V(inp, vss));
        I(inn, vss)   <+ c_in * ddt(V(inn, vss));
        I(vdd, ibias) <+ V(vdd, ibias) / r_bias;
        I(vdd, vss)   <+ i_supply;

        // input-referred noise
        V(source, vss) <+ V(inp, inn) + white_noise(white, "white") + flicker_noise(flicker, 1, "flicker");

        // The high-pass is the input less its own low-passed copy, which
        // follows the swing x at the output. The stacks' current saturates
        // while the slow swing sits above rest, so the copy follows that side
        // at most as fast as a swing of x_sat would make it, and a rising
        // electrode drift can outrun the stacks. A fast swing about that
        // level sees the saturation's slope, as the stacks' incremental
        // conductance is smaller there. Its rectification is left to the
        // shift below.
        x         = gain * (V(source, vss) - V(lowpassed, vss));
        high_side = max(V(slow, vss), 0);
        spread    = 1 + (high_side / x_sat) * (high_side / x_sat);
        restoring = high_side / sqrt(spread) + (x - high_side) / (spread * sqrt(spread));
        I(lowpassed, vss) <+ -restoring / gain;
        I(lowpassed, vss) <+ ddt(V(lowpassed, vss)) / (2 * `M_PI * f_hp);

        // gain and low-pass
        I(bandpassed, vss) <+ V(bandpassed, vss) - gain * (V(source, vss) - V(lowpassed, vss));
        I(bandpassed, vss) <+ ddt(V(bandpassed, vss)) / (2 * `M_PI * f_lp);

        // A fast swing is rectified on top, so the output mean follows its
        // mean square with the high-pass time constant, up to shift_max. The
        // mean square is smoothed to keep its ripple out of the second
        // harmonic, and it leaves out the slow swing that x_sat covers.
        I(slow, vss)    <+ V(slow, vss) - V(bandpassed, vss);
        I(slow, vss)    <+ ddt(V(slow, vss)) / (2 * `M_PI * f_ripple);
        I(squared, vss) <+ V(squared, vss) - (V(bandpassed, vss) - V(slow, vss)) * (V(bandpassed, vss) - V(slow, vss));
        I(squared, vss) <+ ddt(V(squared, vss)) / (2 * `M_PI * f_ripple);
        drive = rectify * V(squared, vss);
        I(shift, vss)   <+ V(shift, vss) - drive / (1 + abs(drive) / shift_max);
        I(shift, vss)   <+ ddt(V(shift, vss)) / (2 * `M_PI * f_hp);

        // The polynomial sees the swing clamped to its reach, where the fit
        // has shown it monotonic, so a large step cannot fold the output back.
        x     = V(bandpassed, vss);
        over  = x - x_max;
        under = -x_max - x;
        x     = x - (max(over, 0) + knee * ln(1 + exp(-abs(over) / knee)))
                  + (max(under, 0) + knee * ln(1 + exp(-abs(under) / knee)));
        y     = x + a2 * x * x + a3 * x * x * x + V(shift, vss);

        // Soft limits: softplus written so that its exponent is never positive.
        over   = y - v_high;
        under  = -v_low - y;
        shaped = y - (max(over, 0) + knee * ln(1 + exp(-abs(over) / knee)))
                   + (max(under, 0) + knee * ln(1 + exp(-abs(under) / knee)));

        // output
        I(out, vss) <+ (V(out, vss) - v_rest - shaped) / r_out;
    end
endmodule
