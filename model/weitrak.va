// continuous-time only: OpenVAF compiles event functions but ngspice runs them wrongly

`include "constants.vams"
`include "disciplines.vams"

module weitrak(VIN, VOUT, GND, EN, VREF);
    inout VIN, VOUT, GND, EN, VREF;
    electrical VIN, VOUT, GND, EN, VREF;
    electrical gate, zero, zero_gate, drain, lag, fb;

    // amplifier (amplifier deck, gate held at the 1 mA level)
    parameter real gm = 785e-6 from (0:inf);
    parameter real output_resistance = 2e6 from (0:inf);
    parameter real amplifier_pole = 10e6 from (0:inf);
    parameter real pull_up = 57e-6 from (0:inf);
    parameter real pull_down = 57e-6 from (0:inf);
    parameter real offset = 0;
    parameter real rest_vsg = 0.66;
    parameter real rail_knee = 0.025 from (0:inf);

    // divider (amplifier deck)
    parameter real divider_ratio = 0.41667 from (0:1);
    parameter real divider_resistance = 481e3 from (0:inf);

    // pass device, EKV form with a drain resistance (pass deck sweeps)
    parameter real pass_specific_current = 1e-3 from (0:inf);
    parameter real pass_threshold = 0.5;
    parameter real pass_slope = 1.3 from (1:inf);
    parameter real pass_lambda = 0.05 from [0:inf);
    parameter real pass_lambda_charge = 1 from (0:inf);
    parameter real pass_drain_factor = 1.3 from (0:inf);
    parameter real pass_drain_resistance = 1 from (0:inf);
    parameter real pass_gate_overlap = 4.5e-12 from [0:inf);
    parameter real pass_gate_channel = 3e-12 from [0:inf);
    parameter real pass_miller = 0.66e-12 from [0:inf);

    // tracking zero (zero deck)
    parameter real zero_capacitance = 100e-12 from (0:inf);
    parameter real zero_fixed = 300e3 from (0:inf);
    parameter real zero_specific_current = 1e-6 from (0:inf);
    parameter real zero_threshold = 0.6;
    parameter real sense_offset = 0.1;
    parameter real sense_ratio = 1 from (0:inf);
    parameter real sense_resistance = 4.7e6 from (0:inf);
    parameter real sense_coupling = 6.1e-12 from [0:inf);
    parameter real sense_rest = 0.2e-12 from [0:inf);

    // enable, not fitted: the middle of the EN window and a pull-up that holds the pass off
    parameter real enable_threshold = 0.75;
    parameter real enable_width = 0.02 from (0:inf);
    parameter real pull_up_conductance = 1e-4 from (0:inf);

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // share of the output current left with v of room to a rail; below the rail it turns and
    // pushes back, as the output devices' junctions would
    analog function real room;
        input v, knee;
        real v, knee;
        begin
            if (v > -10 * knee)
                room = 1 - exp(-v / knee);
            else
                room = 1 - exp(10) * (1 - v / knee - 10);
        end
    endfunction

    real thermal, slope, run, error, drive, vsg, vsd, forward, reverse, pass_current;
    real zero_forward, zero_reverse, chain_charge, chain_vsg, gate_charge;

    analog begin
        thermal = $vt;
        slope = 2 * pass_slope * thermal;
        run = 0.5 * (1 + tanh((V(EN, GND) - enable_threshold) / enable_width));

        // divider
        I(VOUT, fb) <+ V(VOUT, fb) / (divider_resistance * (1 - divider_ratio));
        I(fb, GND) <+ V(fb, GND) / (divider_resistance * divider_ratio);

        // amplifier input error through its own pole, then the slew-limited output
        error = V(fb, GND) - V(VREF, GND) - offset;
        I(lag) <+ V(lag) - error;
        I(lag) <+ ddt(V(lag)) / (2 * `M_PI * amplifier_pole);
        drive = gm * V(lag);
        if (drive > 0)
            drive = pull_up * tanh(drive / pull_up) * room(V(VIN, gate), rail_knee);
        else
            drive = pull_down * tanh(drive / pull_down) * room(V(gate, GND), rail_knee);
        I(VIN, gate) <+ run * drive;
        I(VIN, gate) <+ run * (V(VIN, gate) - rest_vsg) / output_resistance;
        I(VIN, gate) <+ (1 - run) * pull_up_conductance * V(VIN, gate);

        // pass device: source on VIN, drain through its resistance to VOUT
        vsg = V(VIN, gate);
        vsd = V(VIN, drain);
        forward = softplus((vsg - pass_threshold) / slope);
        reverse = softplus((vsg - pass_threshold - pass_drain_factor * vsd) / slope);
        // |vsd| rounded over 10 mV, so the channel stays passive with VOUT above VIN
        pass_current = pass_specific_current * (forward * forward - reverse * reverse)
            * (1 + pass_lambda * (sqrt(vsd * vsd + 1e-4) - 0.01) / (1 + forward / pass_lambda_charge));
        I(VIN, drain) <+ pass_current;
        I(drain, VOUT) <+ V(drain, VOUT) / pass_drain_resistance;

        // gate charge: overlap, channel growing with inversion, and the Miller part to VOUT
        gate_charge = pass_gate_overlap * vsg + pass_gate_channel * slope * forward;
        I(VIN, gate) <+ ddt(gate_charge);
        I(gate, VOUT) <+ ddt(pass_miller * V(gate, VOUT));

        // tracking zero: Cc to the zero node, Rz from there to VIN (Rf and Mz, which leaves triode
        // when a fast gate step drags the zero node by a few hundred millivolts)
        I(gate, zero) <+ ddt(zero_capacitance * V(gate, zero));
        I(zero, VIN) <+ V(zero, VIN) / zero_fixed;
        zero_forward = softplus((V(VIN, zero_gate) - zero_threshold) / slope);
        zero_reverse = softplus((V(VIN, zero_gate) - zero_threshold - pass_slope * V(VIN, zero)) / slope);
        I(VIN, zero) <+ zero_specific_current * (zero_forward * zero_forward - zero_reverse * zero_reverse);

        // Mz's gate: coupled to the pass gate through Cf, pulled through Rb to the sensed level
        // ln(exp(x) - 1) taken as ln(x) near zero and as x far above, and the chain's drive kept above zero
        chain_charge = sense_ratio * forward;
        if (chain_charge > 40)
            chain_vsg = sense_offset + slope * chain_charge;
        else if (chain_charge > 1e-6)
            chain_vsg = sense_offset + slope * ln(exp(chain_charge) - 1);
        else
            chain_vsg = sense_offset + slope * ln(chain_charge + 1e-30);
        chain_vsg = slope * softplus(chain_vsg / slope);
        I(gate, zero_gate) <+ ddt(sense_coupling * V(gate, zero_gate));
        I(VIN, zero_gate) <+ ddt(sense_rest * V(VIN, zero_gate));
        I(VIN, zero_gate) <+ (V(VIN, zero_gate) - chain_vsg) / sense_resistance;
    end
endmodule
