// thamax precision rectifier, behavioural model
`include "constants.vams"
`include "disciplines.vams"

module thamax(vdd, vss, in, vcm, ibias, out, env,
              trim_dm6, trim_dm5, trim_dm4, trim_dm3, trim_dm2, trim_dm1, trim_dm0,
              trim_cm6, trim_cm5, trim_cm4, trim_cm3, trim_cm2, trim_cm1, trim_cm0,
              trim_env6, trim_env5, trim_env4, trim_env3, trim_env2, trim_env1, trim_env0,
              hold_a, hold_b, env_fast, pd);
    inout vdd, vss, in, vcm, ibias, out, env;
    input trim_dm6, trim_dm5, trim_dm4, trim_dm3, trim_dm2, trim_dm1, trim_dm0;
    input trim_cm6, trim_cm5, trim_cm4, trim_cm3, trim_cm2, trim_cm1, trim_cm0;
    input trim_env6, trim_env5, trim_env4, trim_env3, trim_env2, trim_env1, trim_env0;
    input hold_a, hold_b, env_fast, pd;
    electrical vdd, vss, in, vcm, ibias, out, env;
    electrical trim_dm6, trim_dm5, trim_dm4, trim_dm3, trim_dm2, trim_dm1, trim_dm0;
    electrical trim_cm6, trim_cm5, trim_cm4, trim_cm3, trim_cm2, trim_cm1, trim_cm0;
    electrical trim_env6, trim_env5, trim_env4, trim_env3, trim_env2, trim_env1, trim_env0;
    electrical hold_a, hold_b, env_fast, pd;
    electrical splitter, node_a, node_b, follow, filter;

    // splitter
    parameter real r_in = 450e3 from (0:inf);
    parameter real gain = 1.0 from (0:inf);
    parameter real pole = 220e3 from (0:inf);
    parameter real vcm_error = 0;

    // followers
    parameter real offset_a = 0;
    parameter real offset_b = 0;
    parameter real slew_rise = 1e6 from (0:inf);
    parameter real slew_fall = 1e6 from (0:inf);
    parameter real rate = 14e6 from (0:inf);
    parameter real travel = 0.1 from (0:inf);

    // envelope filter and its buffer
    parameter real env_cutoff = 10 from (0:inf);
    parameter real env_cutoff_fast = 1e3 from (0:inf);
    parameter real env_offset = 0;

    // trims, dm and cm each step at out, env at env
    parameter real step_dm = 60e-6;
    parameter real step_cm = 60e-6;
    parameter real step_env = 60e-6;

    // pins
    parameter real supply_current = 120e-6;
    parameter real r_bias = 100e3 from (0:inf);
    parameter real r_out = 100 from (0:inf);
    // In power-down out and env are pulled weakly to vss.
    parameter real r_off = 1e6 from (0:inf);

    // Internal nodes carry volts. Their equations are scaled to microamps so that
    // the simulator's current tolerances apply to them as to a real node.
    parameter real scale = 1e-6 from (0:inf);
    parameter real stiffness = 1e10 from (0:inf);
    parameter real knee = 1e-3 from (0:inf);
    parameter real smooth = 100 from (0:inf);
    // A CMOS pin's level turns from 0 to 1 over about this much either side of vdd/2, without events.
    parameter real logic_width = 20e-3 from (0:inf);

    (*desc="splitter output a", units="V"*) real splitter_a;
    (*desc="splitter output b", units="V"*) real splitter_b;
    real x, in_a, in_b, rate_a, rate_b, on_a, on_b, drive_a, drive_b, drive;
    real stop_a, stop_b;
    real half, code_dm, code_cm, code_env, trim_a, trim_b, held_a, held_b;
    real off, fast, cutoff;

    analog function real first_stage;
        input vid, rise, fall, gm;
        real vid, rise, fall, gm;
        begin
            if (vid >= 0)
                first_stage = rise * tanh(vid * gm / rise);
            else
                first_stage = fall * tanh(vid * gm / fall);
        end
    endfunction

    analog function real turned_on;
        input s, top, width;
        real s, top, width, u;
        begin
            u = (s - top + width) / width;
            if (u <= 0)
                turned_on = 0;
            else if (u >= 1)
                turned_on = 1;
            else
                turned_on = u * u * (3 - 2 * u);
        end
    endfunction

    analog function real level;
        input pin, half, width;
        real pin, half, width;
        begin
            level = 0.5 * (1 + tanh((pin - half) / width));
        end
    endfunction

    analog function real code;
        input sign, b5, b4, b3, b2, b1, b0;
        real sign, b5, b4, b3, b2, b1, b0;
        begin
            code = (1 - 2 * sign) * (32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0);
        end
    endfunction

    analog begin
        // trim and hold pins
        half = V(vdd, vss) / 2;
        code_dm = code(level(V(trim_dm6, vss), half, logic_width), level(V(trim_dm5, vss), half, logic_width),
                       level(V(trim_dm4, vss), half, logic_width), level(V(trim_dm3, vss), half, logic_width),
                       level(V(trim_dm2, vss), half, logic_width), level(V(trim_dm1, vss), half, logic_width),
                       level(V(trim_dm0, vss), half, logic_width));
        code_cm = code(level(V(trim_cm6, vss), half, logic_width), level(V(trim_cm5, vss), half, logic_width),
                       level(V(trim_cm4, vss), half, logic_width), level(V(trim_cm3, vss), half, logic_width),
                       level(V(trim_cm2, vss), half, logic_width), level(V(trim_cm1, vss), half, logic_width),
                       level(V(trim_cm0, vss), half, logic_width));
        code_env = code(level(V(trim_env6, vss), half, logic_width), level(V(trim_env5, vss), half, logic_width),
                        level(V(trim_env4, vss), half, logic_width), level(V(trim_env3, vss), half, logic_width),
                        level(V(trim_env2, vss), half, logic_width), level(V(trim_env1, vss), half, logic_width),
                        level(V(trim_env0, vss), half, logic_width));
        off = level(V(pd, vss), half, logic_width);
        fast = level(V(env_fast, vss), half, logic_width);
        // Power-down asserts both holds.
        held_a = 1 - (1 - level(V(hold_a, vss), half, logic_width)) * (1 - off);
        held_b = 1 - (1 - level(V(hold_b, vss), half, logic_width)) * (1 - off);
        // A DM code raises path a and lowers path b; a CM code raises both.
        trim_a = code_dm * step_dm + code_cm * step_cm;
        trim_b = -code_dm * step_dm + code_cm * step_cm;
        I(trim_dm6, vss) <+ V(trim_dm6, vss) * 1e-12;
        I(trim_dm5, vss) <+ V(trim_dm5, vss) * 1e-12;
        I(trim_dm4, vss) <+ V(trim_dm4, vss) * 1e-12;
        I(trim_dm3, vss) <+ V(trim_dm3, vss) * 1e-12;
        I(trim_dm2, vss) <+ V(trim_dm2, vss) * 1e-12;
        I(trim_dm1, vss) <+ V(trim_dm1, vss) * 1e-12;
        I(trim_dm0, vss) <+ V(trim_dm0, vss) * 1e-12;
        I(trim_cm6, vss) <+ V(trim_cm6, vss) * 1e-12;
        I(trim_cm5, vss) <+ V(trim_cm5, vss) * 1e-12;
        I(trim_cm4, vss) <+ V(trim_cm4, vss) * 1e-12;
        I(trim_cm3, vss) <+ V(trim_cm3, vss) * 1e-12;
        I(trim_cm2, vss) <+ V(trim_cm2, vss) * 1e-12;
        I(trim_cm1, vss) <+ V(trim_cm1, vss) * 1e-12;
        I(trim_cm0, vss) <+ V(trim_cm0, vss) * 1e-12;
        I(trim_env6, vss) <+ V(trim_env6, vss) * 1e-12;
        I(trim_env5, vss) <+ V(trim_env5, vss) * 1e-12;
        I(trim_env4, vss) <+ V(trim_env4, vss) * 1e-12;
        I(trim_env3, vss) <+ V(trim_env3, vss) * 1e-12;
        I(trim_env2, vss) <+ V(trim_env2, vss) * 1e-12;
        I(trim_env1, vss) <+ V(trim_env1, vss) * 1e-12;
        I(trim_env0, vss) <+ V(trim_env0, vss) * 1e-12;
        I(hold_a, vss) <+ V(hold_a, vss) * 1e-12;
        I(hold_b, vss) <+ V(hold_b, vss) * 1e-12;
        I(env_fast, vss) <+ V(env_fast, vss) * 1e-12;
        I(pd, vss) <+ V(pd, vss) * 1e-12;

        // input resistor to the summing node, which sits at vcm
        x = V(in, vcm);
        I(in, vss) <+ x / r_in;
        I(vcm, vss) <+ V(vcm, vss) * 1e-12;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
        I(vdd, vss) <+ supply_current * (1 - off);

        // splitter: one pole, antiphase around vcm
        I(splitter) <+ scale * (V(splitter) - x + ddt(V(splitter)) / (`M_TWO_PI * pole));
        splitter_a = V(vcm) + vcm_error + gain * V(splitter);
        splitter_b = V(vcm) + vcm_error - gain * V(splitter);
        in_a = splitter_a + offset_a + trim_a;
        in_b = splitter_b + offset_b + trim_b;

        // first stages
        rate_a = first_stage(in_a - V(follow), slew_rise, slew_fall, rate);
        rate_b = first_stage(in_b - V(follow), slew_rise, slew_fall, rate);

        // A follower drives out once its node has travelled from the clamp to turn-on, and
        // never while it is held. With neither on, the sink pulls out down.
        on_a = turned_on(V(node_a), travel, knee) * (1 - held_a);
        on_b = turned_on(V(node_b), travel, knee) * (1 - held_b);
        drive_a = on_a * rate_a - (1 - on_a) * slew_fall;
        drive_b = on_b * rate_b - (1 - on_b) * slew_fall;
        drive = 0.5 * (drive_a + drive_b + sqrt((drive_a - drive_b) * (drive_a - drive_b) + smooth * smooth));
        // With both paths held, as in power-down, the sink takes follow down to vss and no further.
        I(follow) <+ scale * (ddt(V(follow)) - drive + stiffness * min(V(follow) - V(vss), 0));

        // Each node moves against out through Cc, so the winner's node stays where it is
        // and the loser's node runs into its clamp.
        stop_a = max(V(node_a) - travel, 0) + min(V(node_a), 0);
        stop_b = max(V(node_b) - travel, 0) + min(V(node_b), 0);
        I(node_a) <+ scale * (ddt(V(node_a)) - rate_a + drive + stiffness * stop_a);
        I(node_b) <+ scale * (ddt(V(node_b)) - rate_b + drive + stiffness * stop_b);

        I(out, vss) <+ (1 - off) * (V(out) - V(follow)) / r_out + off * V(out, vss) / r_off;

        // envelope: R into C from out, referred to vcm. The fast mode shorts most of R,
        // so the pin moves the section's rate and the capacitor's voltage carries over.
        cutoff = env_cutoff + fast * (env_cutoff_fast - env_cutoff);
        I(filter) <+ scale * (ddt(V(filter)) + `M_TWO_PI * cutoff * (V(filter) - V(out, vcm)));
        I(env, vss) <+ (1 - off) * (V(env) - V(vcm) - V(filter) - env_offset - code_env * step_env) / r_out
                       + off * V(env, vss) / r_off;
    end
endmodule
