// NONA channel at one pair of trim codes

`include "disciplines.vams"

module nona(in, out, vref, vdd, vss);
    inout in, out, vref, vdd, vss;
    electrical in, out, vref, vdd, vss;

    // csa: charge on Cf as a voltage, csa output, reset pair's tail and mirror, compensation and
    // the slow loop's mirror
    electrical charge, csa, tail, lag, compensation, held;
    // buffer output, the input string's taps, summing node, shaper output, follower
    electrical buffered, string0, middle1, string1, middle2, string2, middle3, string3, middle4;
    electrical summing, shaped, followed;
    // virtual ground
    branch (in, vdd) virtual_ground;

    // csa
    parameter real csa_gain = 18.6e12 from (0:inf);         // V/C at the csa output
    parameter real rise_time = 60e-9 from (0:inf);
    parameter real reset_time = 13e-6 from (0:inf);         // small-signal, at DC
    parameter real reset_sink_share = 0.5 from [0:1];       // vref side, through the tail
    parameter real reset_tail_time = 2e-6 from (0:inf);
    parameter real reset_tail_lead = 0.1 from [0:1);        // of the tail's swing, at once
    parameter real reset_lag_time = 2e-6 from (0:inf);      // sense side, through the mirror
    parameter real reset_range = 70e-3 from (0:inf);        // reset pair's tanh scale
    parameter real compensation_time = 0.5e-3 from (0:inf);
    parameter real compensation_prompt_share = 0.25 from [0:1];
    parameter real compensation_lag_time = 18e-6 from (0:inf);
    parameter real input_level = 0.6 from (0:inf);          // in below vdd

    // buffer
    parameter real buffer_gain = 0.995 from (0:inf);
    parameter real buffer_time = 60e-9 from (0:inf);        // output resistance times Cs

    // shaper
    parameter real shaper_gain = 15.4 from (0:inf);         // Cs over Cf2
    parameter real input_time = 0.7e-6 from (0:inf);        // Rs Cs
    parameter real substrate_share = 0.3 from [0:inf);      // of Cs, along Rs
    parameter real feedback_time = 0.9e-6 from (0:inf);     // Rf Cf2
    parameter real loop_gain = 10 from (0:inf);             // at 1/input_time

    // follower
    parameter real follower_gain = 0.995 from (0:inf);
    parameter real follower_time = 20e-9 from (0:inf);
    parameter real baseline = 0.75;                         // out above vref

    real charge_time, feedback_capacitance, reset_conductance, reset_limit, pulled, sunk;
    real input_current, reset_current, compensation_current;
    real input_capacitance, half_section, section_substrate, buffer_resistance;
    real feedback_resistance, transconductance;
    real state_conductance, shaper_capacitance;

    analog begin
        // The states are node voltages of millivolts. Their equations run at a high admittance
        // (1 S, and 1 uF for Cf2), because at the real Cf2 the charges sit near the simulator's
        // charge tolerance and its time step control stops watching them. The charge on Cf is
        // scaled the same way, through charge_time. At its real admittance (Cf over the time
        // step) its column held 1 S from the csa's equation, the solver's pivot left the
        // diagonal once the step passed some 50 ps, and at some fitted parameters the run
        // crawled at 10 ps steps with a flat output.
        state_conductance = 1;
        shaper_capacitance = 1e-6;
        charge_time = 1e-6;

        // csa figures
        feedback_capacitance = 1 / csa_gain;
        reset_conductance = feedback_capacitance / reset_time;
        reset_limit = reset_conductance * reset_range;

        // virtual ground at in
        // A source, not a 1 S conductance, so that the solver's tolerance on the voltage of in,
        // which sits near vdd, never becomes a current into Cf.
        V(virtual_ground) <+ -input_level;
        input_current = I(virtual_ground);

        // reset pair, the vref side after its tail node and the sense side through the mirror
        pulled = tanh(V(csa) / reset_range);
        I(tail) <+ state_conductance * (reset_tail_time * ddt(V(tail)) + V(tail) - pulled);
        I(lag) <+ state_conductance * (reset_lag_time * ddt(V(lag)) + V(lag) - pulled);
        sunk = reset_tail_lead * pulled + (1 - reset_tail_lead) * V(tail);
        reset_current = reset_limit * (reset_sink_share * sunk + (1 - reset_sink_share) * V(lag));

        // compensation, a slow integrator of the csa output, part of it through its own mirror
        I(held) <+ state_conductance * (compensation_lag_time * ddt(V(held)) + V(held) - V(csa));
        I(compensation) <+ state_conductance * (compensation_time * ddt(V(compensation))
            - compensation_prompt_share * V(csa) - (1 - compensation_prompt_share) * V(held));
        compensation_current = reset_conductance * V(compensation);

        // charge into Cf
        I(charge) <+ state_conductance * charge_time * (ddt(V(charge))
            + (input_current + reset_current + compensation_current) / feedback_capacitance);

        // csa rise
        I(csa) <+ state_conductance * (V(csa) - V(charge) + rise_time * ddt(V(csa)));

        // shaper figures
        input_capacitance = shaper_gain * shaper_capacitance;
        half_section = input_time / input_capacitance / 8;
        section_substrate = substrate_share * input_capacitance / 4;
        buffer_resistance = buffer_time / input_capacitance;
        feedback_resistance = feedback_time / shaper_capacitance;
        transconductance = loop_gain * input_capacitance / (input_time * sqrt(2.0));

        // buffer into Cs
        I(buffered) <+ (V(buffered) - buffer_gain * V(csa)) / buffer_resistance;
        I(buffered, string0) <+ input_capacitance * ddt(V(buffered, string0));

        // Rs in four sections, the substrate capacitance at their middles
        I(string0, middle1) <+ V(string0, middle1) / half_section;
        I(middle1) <+ section_substrate * ddt(V(middle1));
        I(middle1, string1) <+ V(middle1, string1) / half_section;
        I(string1, middle2) <+ V(string1, middle2) / half_section;
        I(middle2) <+ section_substrate * ddt(V(middle2));
        I(middle2, string2) <+ V(middle2, string2) / half_section;
        I(string2, middle3) <+ V(string2, middle3) / half_section;
        I(middle3) <+ section_substrate * ddt(V(middle3));
        I(middle3, string3) <+ V(middle3, string3) / half_section;
        I(string3, middle4) <+ V(string3, middle4) / half_section;
        I(middle4) <+ section_substrate * ddt(V(middle4));
        I(middle4, summing) <+ V(middle4, summing) / half_section;

        // Rf parallel Cf2
        I(shaped, summing) <+ V(shaped, summing) / feedback_resistance
            + shaper_capacitance * ddt(V(shaped, summing));

        // amplifier
        I(shaped) <+ transconductance * V(summing);

        // follower
        I(followed) <+ state_conductance * (follower_time * ddt(V(followed)) + V(followed) - V(shaped));
        V(out, vref) <+ baseline + follower_gain * V(followed);
    end
endmodule
