// rc_clamp: behavioural RC-triggered supply clamp of the ankle-clamp family
//
// A typical-corner view. The sizing engine writes every parameter from its
// device tables at tt and 27 C; only the timer resistor follows temperature,
// with the model card's tc1 and tc2 that ngspice leaves out of the
// transistor-level run. The chain is taken as its first stage's switching
// threshold and its last stage's drive, and the clamp has no body diode, so
// the model holds positive stress and power-up, not a negative zap.

`include "constants.vams"
`include "disciplines.vams"

// timer is a keyword of Verilog-AMS, so the terminal is timer_node; the
// block's subcircuit names the node timer, as the transistor-level one does.
module rc_clamp(VDD, VSS, timer_node, gate);
    inout VDD, VSS, timer_node, gate;
    electrical VDD, VSS, timer_node, gate;

    // Timer resistor
    parameter real r_flat = 100e3 from (0:inf);
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;
    parameter real tnom = 25.0;

    // Timer capacitor: C(v) = floor + step (1 + tanh((v - v0) / width)) / 2 a unit
    parameter real cap_units = 1.0 from (0:inf);
    parameter real cap_floor = 100e-15 from (0:inf);
    parameter real cap_step = 0.0 from [0:inf);
    parameter real cap_v0 = 0.4;
    parameter real cap_width = 0.1 from (0:inf);
    parameter real timer_load = 0.0 from [0:inf);

    // First stage: threshold = offset + slope VDD
    parameter real trip_offset = 0.0;
    parameter real trip_slope = 0.5;
    parameter real trip_width = 0.02 from (0:inf);

    // Thermal voltage of the fits
    parameter real vtherm = 0.025865 from (0:inf);

    // Last stage pull-up, pull-down, restorer and clamp: width in um and
    // the closed form of each
    parameter real up_w = 1.0 from (0:inf);
    parameter real up_is = 1e-6 from (0:inf);
    parameter real up_vt = 0.4;
    parameter real up_n = 1.4 from (0:inf);
    parameter real up_theta1 = 0.0 from [0:inf);
    parameter real up_theta2 = 0.0 from [0:inf);
    parameter real up_sigma = 0.0;
    parameter real up_lambda = 0.0 from [0:inf);
    parameter real up_kappa = 1.0 from (0:1];
    parameter real up_vlambda = 1.0 from (0:inf);

    parameter real down_w = 1.0 from (0:inf);
    parameter real down_is = 1e-6 from (0:inf);
    parameter real down_vt = 0.4;
    parameter real down_n = 1.4 from (0:inf);
    parameter real down_theta1 = 0.0 from [0:inf);
    parameter real down_theta2 = 0.0 from [0:inf);
    parameter real down_sigma = 0.0;
    parameter real down_lambda = 0.0 from [0:inf);
    parameter real down_kappa = 1.0 from (0:1];
    parameter real down_vlambda = 1.0 from (0:inf);

    parameter real restorer_w = 1.0 from (0:inf);
    parameter real restorer_is = 1e-6 from (0:inf);
    parameter real restorer_vt = 0.4;
    parameter real restorer_n = 1.4 from (0:inf);
    parameter real restorer_theta1 = 0.0 from [0:inf);
    parameter real restorer_theta2 = 0.0 from [0:inf);
    parameter real restorer_sigma = 0.0;
    parameter real restorer_lambda = 0.0 from [0:inf);
    parameter real restorer_kappa = 1.0 from (0:1];
    parameter real restorer_vlambda = 1.0 from (0:inf);

    parameter real clamp_w = 1.0 from (0:inf);
    parameter real clamp_is = 1e-6 from (0:inf);
    parameter real clamp_vt = 0.6;
    parameter real clamp_n = 1.4 from (0:inf);
    parameter real clamp_theta1 = 0.0 from [0:inf);
    parameter real clamp_theta2 = 0.0 from [0:inf);
    parameter real clamp_sigma = 0.0;
    parameter real clamp_lambda = 0.0 from [0:inf);
    parameter real clamp_kappa = 1.0 from (0:1];
    parameter real clamp_vlambda = 1.0 from (0:inf);

    // Clamp gate to VSS, C(v) of the same form as the timer's, gate to
    // VDD, and VDD to VSS besides the gate
    parameter real gate_floor = 1e-12 from (0:inf);
    parameter real gate_step = 0.0 from [0:inf);
    parameter real gate_v0 = 0.5;
    parameter real gate_width = 0.1 from (0:inf);
    parameter real gate_vdd = 0.0 from [0:inf);
    parameter real supply = 0.0 from [0:inf);

    real r_timer, delta, threshold, on;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog function real lncosh;
        input x;
        real x;
        begin
            lncosh = abs(x) + ln(1.0 + exp(-2.0 * abs(x))) - ln(2.0);
        end
    endfunction

    // Charge of C(v) = base + step (1 + tanh((v - v0) / width)) / 2 from 0 to v
    analog function real charge;
        input v, base, step, v0, width;
        real v, base, step, v0, width;
        begin
            charge = base * v + 0.5 * step * (v + width * (lncosh((v - v0) / width)
                - lncosh(-v0 / width)));
        end
    endfunction

    // |ID| / W of the engine's fit, n-channel sense, symmetric in VDS
    analog function real channel;
        input vgs, vds, is, vt, n, theta1, theta2, sigma, lambda, kappa, vlambda, vth;
        real vgs, vds, is, vt, n, theta1, theta2, sigma, lambda, kappa, vlambda, vth;
        real vg, vd, sense, pinch, forward, reverse, overdrive;
        begin
            if (vds >= 0.0) begin
                vg = vgs;
                vd = vds;
                sense = 1.0;
            end else begin
                vg = vgs - vds;
                vd = -vds;
                sense = -1.0;
            end
            pinch = (vg - vt + sigma * vd) / n;
            forward = softplus(pinch / (2.0 * vth));
            reverse = softplus((pinch - vd / kappa) / (2.0 * vth));
            overdrive = 2.0 * n * vth * forward;
            channel = sense * is * (forward * forward - reverse * reverse)
                * (1.0 + lambda * vd / (1.0 + overdrive / vlambda))
                / (1.0 + theta1 * overdrive + theta2 * overdrive * overdrive);
        end
    endfunction

    analog begin
        // Timer
        delta = $temperature - `P_CELSIUS0 - tnom;
        r_timer = r_flat * (1.0 + tc1 * delta + tc2 * delta * delta);
        I(VDD, timer_node) <+ V(VDD, timer_node) / r_timer;

        I(timer_node, VSS) <+ ddt(cap_units * charge(V(timer_node, VSS), cap_floor, cap_step,
            cap_v0, cap_width) + timer_load * V(timer_node, VSS));

        // Chain
        threshold = trip_offset + trip_slope * V(VDD, VSS);
        on = 0.5 * (1.0 + tanh((V(timer_node, VSS) - threshold) / trip_width));
        I(VDD, gate) <+ (1.0 - on) * up_w * channel(V(VDD, VSS), V(VDD, gate),
            up_is, up_vt, up_n, up_theta1, up_theta2, up_sigma, up_lambda, up_kappa, up_vlambda,
            vtherm);
        I(gate, VSS) <+ on * down_w * channel(V(VDD, VSS), V(gate, VSS),
            down_is, down_vt, down_n, down_theta1, down_theta2, down_sigma, down_lambda,
            down_kappa, down_vlambda, vtherm);

        // Restorer
        I(VDD, timer_node) <+ restorer_w * channel(V(VDD, gate), V(VDD, timer_node),
            restorer_is, restorer_vt, restorer_n, restorer_theta1, restorer_theta2,
            restorer_sigma, restorer_lambda, restorer_kappa, restorer_vlambda, vtherm);

        // Clamp
        I(VDD, VSS) <+ clamp_w * channel(V(gate, VSS), V(VDD, VSS),
            clamp_is, clamp_vt, clamp_n, clamp_theta1, clamp_theta2, clamp_sigma,
            clamp_lambda, clamp_kappa, clamp_vlambda, vtherm);
        I(gate, VSS) <+ ddt(charge(V(gate, VSS), gate_floor, gate_step, gate_v0, gate_width));
        I(gate, VDD) <+ ddt(gate_vdd * V(gate, VDD));
        I(VDD, VSS) <+ ddt(supply * V(VDD, VSS));
    end
endmodule
