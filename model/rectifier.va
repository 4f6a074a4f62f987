// rectifier behavioural model

`include "disciplines.vams"
`include "constants.vams"

module rectifier(RFP, RFN, VREC, VSS);
    inout RFP, RFN, VREC, VSS;
    electrical RFP, RFN, VREC, VSS;

    // quadrature of the pin voltage, v'/w
    electrical quad;

    // carrier
    parameter real frequency = 915e6 from (0:inf);
    parameter real amplitude_floor = 1e-3 from (0:inf);

    // open-circuit voltage
    parameter real voc_slope = 2.0 from (0:inf);
    parameter real voc_onset = 0.5 from [0:inf);
    parameter real voc_knee = 0.1 from (0:inf);

    // output resistance
    parameter real rout_1v = 5e3 from (0:inf);
    parameter real rout_power = 1.0 from [0:inf);

    // forward knee, reverse leakage
    parameter real knee_voltage = 0.03 from (0:inf);
    parameter real leak_1v5 = 1e-7 from [0:inf);
    parameter real leak_slope = 0.2 from (0:inf);

    // input power and capacitance
    parameter real pump_0 = 0.0;
    parameter real pump_1 = 1.5;
    parameter real g_0 = 1e-5 from [0:inf);
    parameter real cin_0 = 1e-13 from [0:inf);
    parameter real cin_current = 0.0;
    parameter real cin_amplitude = 0.0;

    real w, v, a, voc, rout, i_f, i_leak, v_pump, p_in, g_in, c_in;

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
        end
    endfunction

    analog begin
        w = `M_TWO_PI * frequency;
        v = V(RFP, RFN);

        // The quadrature node is a differentiator with a 1 mS scale, so its
        // residual tolerance stays near the pins' own.
        I(quad) <+ 1e-3 * V(quad);
        I(quad) <+ -1e-3 * ddt(v) / w;

        // amplitude, floored so that 1/A^2 stays finite with no carrier
        a = sqrt(v * v + V(quad) * V(quad) + amplitude_floor * amplitude_floor);

        // Voc rises linearly once the bridges conduct and dies out below their
        // threshold, so it is a softplus of A.
        voc = voc_slope * voc_knee * softplus((a - voc_onset) / voc_knee);

        // Rout falls as the gate drive and conduction angle grow with A, as a
        // power law, which also keeps it large and finite at the floor.
        rout = rout_1v * pow(1.0 / a, rout_power);

        // forward current, zero above Voc
        i_f = knee_voltage / rout * softplus((voc - V(VREC, VSS)) / knee_voltage);

        // reverse leakage, zero at VREC = 0
        i_leak = leak_1v5 * (exp((V(VREC, VSS) - 1.5) / leak_slope) - exp(-1.5 / leak_slope));

        // The bridges draw each unit of output charge from the source at a
        // voltage set by the swing, not by VREC: in the transistor runs, input
        // power over output current barely moves with VREC at fixed A. So
        // VREC + V_loss is written as one pump voltage linear in A, kept
        // positive so that G_in never turns negative.
        v_pump = 0.01 * softplus((pump_0 + pump_1 * a) / 0.01);

        // input power from the forward current only
        p_in = i_f * v_pump + g_0 * a * a / 2.0;
        g_in = 2.0 * p_in / (a * a);

        // Input capacitance grows with conduction and swing.
        c_in = cin_0 + cin_current * i_f + cin_amplitude * a * a;

        // pins
        I(RFP, RFN) <+ g_in * v + c_in * w * V(quad);

        // output
        I(VREC, VSS) <+ -i_f + i_leak;
    end
endmodule
