`include "disciplines.vams"
`include "constants.vams"

// smooth step from 0 to 1 around x = 0 over a width w
`define step(x, w) (0.5 * (1.0 + tanh((x) / (w))))
// logic level of a pin on vddl, 0 or 1
`define level(pin) (0.5 * (1.0 + tanh((V(pin) - V(vss) - 0.5 * vl) / 0.02)))
// smooth max(x, 0) with corner width w
`define ramp(x, w) ((w) * ln(1.0 + limexp((x) / (w))))

module lonvet_amp(vdd, vss, vddl, in, out, sense, en, code0, code1, code2, code3, code4, code5,
                  sel_cal, fb_open, div_en, strobe, dec, vok, agg, vos);
    inout vdd, vss, vddl, in, out, sense, en, code0, code1, code2, code3, code4, code5;
    inout sel_cal, fb_open, div_en, strobe, dec, vok, agg, vos;
    electrical vdd, vss, vddl, in, out, sense, en, code0, code1, code2, code3, code4, code5;
    electrical sel_cal, fb_open, div_en, strobe, dec, vok, agg, vos;

    // internal states: bias and its rate, core start, trim current and its rate,
    // integrator, second pole, mid, latch, supply good
    electrical bias, bias_rate, start, trim, trim_rate, stage1, stage2, mid, latch, supply;

    // amplifier
    parameter real a0_db = 85 from (0:200);
    parameter real ugb_hz = 25e6 from (0:inf);
    parameter real ugb_top_hz = 25e6 from (0:inf);
    parameter real ugb_bottom_hz = 25e6 from (0:inf);
    parameter real p2_hz = 60e6 from (0:inf);
    parameter real slew_up = 20e6 from (0:inf);
    parameter real slew_down = 20e6 from (0:inf);
    parameter real swing_low = 0.05 from [0:inf);
    parameter real swing_high = 0.05 from [0:inf);
    parameter real r_out = 20 from (0:inf);

    // offset against code, at in = VDD/2
    parameter real offset_mid = 0;
    parameter real step = -0.5e-3;
    parameter real half_step = 0.25e-3;
    parameter real shift_aggressor = 0;

    // comparator, divider, wake and supply monitor
    parameter real offset_comparator = 0;
    parameter real tau_mid = 0.3e-6 from (0:inf);
    parameter real bias_hz = 20e6 from (0:inf);
    parameter real bias_damping = 1 from (0:inf);
    parameter real tau_wake = 0.1e-6 from (0:inf);
    parameter real trim_hz = 2e6 from (0:inf);
    parameter real trim_damping = 1 from (0:inf);
    parameter real vok_rise = 2.9 from (0:inf);
    parameter real vok_fall = 2.85 from (0:inf);

    real vl, on, code, calibrating, opened, divided, strobed, aggressor;
    real a0, wu, wp, vin_p, vin_n, offset, vd, drive, top, bottom, rest;
    real sensed, good, vsupply, awake, span, upper, lower, gain, wb, wt;

    analog begin
        vl = V(vddl, vss);
        vsupply = V(vdd, vss);
        on = `level(en);
        calibrating = `level(sel_cal);
        opened = `level(fb_open);
        divided = `level(div_en);
        strobed = `level(strobe);
        aggressor = `level(agg);
        code = `level(code0)
             + 2 * `level(code1)
             + 4 * `level(code2)
             + 8 * `level(code3)
             + 16 * `level(code4)
             + 32 * `level(code5);

        // bias: second-order response to enable, its rate scaled by 1 / wb
        wb = `M_TWO_PI * bias_hz;
        I(bias) <+ ddt(V(bias)) / wb - V(bias_rate);
        I(bias_rate) <+ ddt(V(bias_rate)) / wb + 2 * bias_damping * V(bias_rate) + V(bias) - on;

        // core start: first-order delay after enable
        I(start) <+ tau_wake * ddt(V(start)) + V(start) - on;

        // trim current as a fraction of its final value: second-order response to enable
        wt = `M_TWO_PI * trim_hz;
        I(trim) <+ ddt(V(trim)) / wt - V(trim_rate);
        I(trim_rate) <+ ddt(V(trim_rate)) / wt + 2 * trim_damping * V(trim_rate) + V(trim) - on;

        // supply monitor with hysteresis
        I(supply) <+ 1e-9 * ddt(V(supply))
            - `step(vsupply - vok_rise, 2e-3) * (1 - V(supply))
            + `step(vok_fall - vsupply, 2e-3) * V(supply);
        // the core drives once both the bias and the start pass half of their final values
        awake = `step(V(bias) - 0.5, 0.02) * `step(V(start) - 0.5, 0.02);
        good = `step(V(supply) - 0.5, 0.02) * awake;

        // mid: divider to VDD/2 while div_en, held on its capacitor otherwise
        I(mid) <+ tau_mid * ddt(V(mid)) - divided * (V(vdd, vss) / 2 - V(mid, vss)) + 1e-9 * V(mid, vss);

        // input switches and the offset of the trimmed input stage
        vin_p = calibrating * V(mid, vss) + (1 - calibrating) * V(in, vss);
        vin_n = opened * V(mid, vss) + (1 - opened) * V(sense, vss);
        // vos is a stimulus pin that moves the input offset in a testbench
        offset = offset_mid + V(vos, vss) + (step * (code - 32) + calibrating * half_step) * V(trim)
            + aggressor * shift_aggressor;
        vd = vin_p - vin_n + offset;

        // integrator with slew limits, finite gain around VDD/2 and soft rails
        a0 = pow(10, a0_db / 20);
        wu = `M_TWO_PI * ugb_hz;
        wp = `M_TWO_PI * p2_hz;
        // the loop slows towards either rail, as an output device leaves saturation;
        // the unity-gain frequency moves linearly from VDD/2 to 0.2 V from the rail
        span = max(vsupply / 2 - 0.2, 0.1);
        upper = min(max((V(stage1) - vsupply / 2) / span, 0), 1);
        lower = min(max((vsupply / 2 - V(stage1)) / span, 0), 1);
        gain = 1 + (ugb_top_hz / ugb_hz - 1) * upper + (ugb_bottom_hz / ugb_hz - 1) * lower;
        // small-signal gain follows the output level, the slew limits do not
        if (vd > 0)
            drive = slew_up / wu * tanh(gain * vd * wu / slew_up);
        else
            drive = slew_down / wu * tanh(gain * vd * wu / slew_down);
        top = V(vdd, vss) - swing_high;
        bottom = swing_low;
        rest = (V(out, vss) - V(stage1)) * (1 - awake);
        I(stage1) <+ ddt(V(stage1)) / wu - awake * drive + gain * (V(stage1) - V(vdd, vss) / 2) / a0
            + 100 * (`ramp(V(stage1) - top, 5e-3) - `ramp(bottom - V(stage1), 5e-3)) - rest;

        // second pole, then the output devices, released in power-down
        I(stage2) <+ ddt(V(stage2)) / wp + V(stage2) - V(stage1);
        I(vss, out) <+ awake * (V(stage2) - V(out, vss)) / r_out;

        // latched comparator: regenerates while strobe is high, holds otherwise
        sensed = V(out, vss) - V(mid, vss) - offset_comparator;
        I(latch) <+ 1e-9 * ddt(V(latch)) - strobed * (tanh(sensed / 1e-5 + 3 * V(latch)) - V(latch)) + 1e-9 * V(latch);

        // logic outputs on vddl
        I(dec, vss) <+ (V(dec, vss) - vl * `step(V(latch) - 0.1, 0.02)) / 100;
        I(vok, vss) <+ (V(vok, vss) - vl * good) / 100;
    end
endmodule
