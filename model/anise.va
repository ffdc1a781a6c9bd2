// ----------------------------------------------------------------------------
// anise.va: behavioural model of the ANISE power-good monitor
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module anise_pg(vstore, vss, en, pg, boi);
    inout vstore, vss, en, pg, boi;
    electrical vstore, vss, en, pg, boi;
    electrical s, b, r;

    // Hysteresis loop. The static thresholds lie inside v_rise and
    // v_rise - hyst, where each state's branch folds; loop_parameters in
    // the Python package anise_meas.model maps thresholds to these values.
    parameter real v_rise        = 1.33    from (0:inf);
    parameter real hyst          = 0.2     from (0:inf);
    parameter real width         = 0.02    from (0:inf);
    parameter real tau           = 10e-6   from (0:inf);

    // Brown-out warning loop, the PG loop mirrored: the static level and
    // release lie inside v_warning and v_warning + hyst_warning, mapped by
    // warning_loop in anise_meas.model
    parameter real v_warning     = 1.40    from (0:inf);
    parameter real hyst_warning  = 0.025   from (0:inf);
    parameter real width_warning = 0.0005  from (0:inf);
    parameter real tau_warning   = 5e-6    from (0:inf);

    // Start-up and enable
    parameter real t_start       = 60e-6   from (0:inf);
    parameter real t_reset       = 100e-9  from (0:inf);
    parameter real v_on          = 0.95    from (0:inf);
    parameter real v_edge        = 0.02    from (0:inf);

    // Supply current and outputs
    parameter real iq            = 100e-9  from [0:inf);
    parameter real ioff          = 0.3e-9  from [0:inf);
    parameter real r_out         = 10e3    from (0:inf);
    parameter real i_floor       = 1e-12   from (0:inf);

    real supply, enable, ready, drive, drive_warning, lifetime, lifetime_warning;
    real target, i_out, i_up, i_down;
    real target_boi, i_out_boi, i_up_boi, i_down_boi;

    analog function real sigmoid;
        input x;
        real x;
        sigmoid = 0.5 * (1.0 + tanh(0.5 * x));
    endfunction

    analog begin
        supply = V(vstore, vss);

        // EN against half of VSTORE, as a CMOS input; below v_on the
        // reference cannot start and the macro stays disabled
        enable = sigmoid((V(en, vss) - 0.5 * supply) / v_edge)
               * sigmoid((supply - v_on) / v_edge);

        // Each state relaxes with its own time constant while EN is high
        // and within t_reset while EN is low, so a short EN-low pulse
        // clears the states and a re-enable starts from the rising threshold.
        lifetime         = enable * tau + (1.0 - enable) * t_reset;
        lifetime_warning = enable * tau_warning + (1.0 - enable) * t_reset;

        // Hysteresis state: tau * ds/dt = EN * sigma((VSTORE - V_rise + s * H) / w) - s
        drive = enable * sigmoid((supply - v_rise + V(s) * hyst) / width);
        I(s) <+ ddt(V(s)) + (V(s) - drive) / lifetime;

        // Warning state, high below the level: the threshold moves up to
        // the release while b is 1
        drive_warning = enable * sigmoid((v_warning - supply + V(b) * hyst_warning) / width_warning);
        I(b) <+ ddt(V(b)) + (V(b) - drive_warning) / lifetime_warning;

        // Start-up state: r crosses 1/2 at t_start after EN rises
        I(r) <+ ddt(V(r)) + (V(r) - enable) / (enable * t_start / ln(2.0) + (1.0 - enable) * t_reset);
        ready = sigmoid((V(r) - 0.5) / 0.002);

        // Supply current, none at 0 V
        I(vstore, vss) <+ (enable * iq + (1.0 - enable) * ioff) * tanh(supply / v_edge);

        // PG = EN * RDY * s * VSTORE behind r_out. The pull-up takes its
        // current from VSTORE and the pull-down returns it to VSS; the
        // smooth half-wave split keeps the net current exact with no
        // crowbar current between them.
        target = enable * ready * V(s) * supply;
        i_out  = (target - V(pg, vss)) / r_out;
        i_up   = 0.5 * (i_out + sqrt(i_out * i_out + i_floor * i_floor)) - 0.5 * i_floor;
        i_down = i_up - i_out;
        I(vstore, pg) <+ i_up;
        I(pg, vss)    <+ i_down;

        // BOI = EN * RDY * s * b * VSTORE, through an output stage like PG's
        target_boi = target * V(b);
        i_out_boi  = (target_boi - V(boi, vss)) / r_out;
        i_up_boi   = 0.5 * (i_out_boi + sqrt(i_out_boi * i_out_boi + i_floor * i_floor)) - 0.5 * i_floor;
        i_down_boi = i_up_boi - i_out_boi;
        I(vstore, boi) <+ i_up_boi;
        I(boi, vss)    <+ i_down_boi;
    end
endmodule
