// rectifier behavioural model

`include "disciplines.vams"
`include "constants.vams"

module rectifier(RFP, RFN, VREC, VSS);
    inout RFP, RFN, VREC, VSS;
    electrical RFP, RFN, VREC, VSS;

    // quadrature of the pin voltage
    electrical quad;

    // carrier
    parameter real frequency = 915e6 from (0:inf);
    parameter real amplitude_floor = 1e-3 from (0:inf);
    parameter real quadrature_cycles = 5 from (0:inf);

    // forward current
    parameter real k_forward = 1e-3 from (0:inf);
    parameter real onset_0 = 0.65;
    parameter real onset_1 = 0.0;
    parameter real onset_2 = 0.1;
    parameter real overdrive_knee = 0.1 from (0:inf);

    // reverse leakage
    parameter real leak_1v5 = 1e-7 from [0:inf);
    parameter real leak_slope = 0.2 from (0:inf);
    parameter real leak_amplitude = 0.3 from (0:inf);

    // input power and capacitance
    parameter real pump_0 = 0.0;
    parameter real pump_1 = 1.5;
    parameter real g_0 = 1e-5 from [0:inf);
    parameter real cin_0 = 1e-13 from [0:inf);
    parameter real cin_current = 0.0;
    parameter real cin_amplitude = 0.0;
    parameter real cin_vrec = 0.0;

    real w, v, leak, quadrature, a, onset, overdrive, i_f, i_leak, v_pump, p_in, g_in, c_in;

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

        // The quadrature is a leaky integral of v, scaled by w, which is v'/w
        // for a steady carrier. A node set to v'/w by ddt rang from step to
        // step under trapezoidal integration and read A several times too
        // high. The leak empties the integral's offset in a few cycles. Its
        // phase and gain error, to first order a share leak of v, is added
        // back, which leaves an error of leak^3. Trapezoidal integration
        // still reads A low by about (w h)^2 / 24 at a step h. The fit takes
        // this at a 30 ps step, so cap a deck's step at 30 ps with RF on.
        leak = 1.0 / (`M_TWO_PI * quadrature_cycles);
        I(quad) <+ 1e-3 * (ddt(V(quad)) / w + leak * V(quad) + v);
        quadrature = (1.0 + leak * leak) * (V(quad) + leak * v);

        // amplitude, floored so that 1/A^2 stays finite with no carrier
        a = sqrt(v * v + quadrature * quadrature + amplitude_floor * amplitude_floor);

        // The bridges act as square-law switches. At each held VREC the
        // transistor runs give sqrt(I_f) linear in A with one slope, so I_f is
        // K u^2, where u is the swing above an onset that rises with VREC.
        // Voc(A) is the VREC at which the onset meets A, and Rout is
        // (Voc - VREC) / I_f. The softplus gives the subthreshold tail.
        onset = onset_0 + onset_1 * V(VREC, VSS) + onset_2 * V(VREC, VSS) * V(VREC, VSS);
        overdrive = overdrive_knee * softplus((a - onset) / overdrive_knee);
        i_f = k_forward * overdrive * overdrive;

        // Reverse leakage, zero at VREC = 0. It flows while the carrier swings
        // the bridges through their switching points, and fades below
        // leak_amplitude, because with no carrier the bridges latch and only
        // their off devices leak.
        i_leak = leak_1v5 * (exp((V(VREC, VSS) - 1.5) / leak_slope) - exp(-1.5 / leak_slope))
            * a * a / (a * a + leak_amplitude * leak_amplitude);

        // The bridges draw each unit of output charge from the source at a
        // voltage set by the swing, not by VREC: in the transistor runs, input
        // power over output current barely moves with VREC at fixed A. So
        // VREC + V_loss is written as one pump voltage linear in A, kept
        // positive so that G_in never turns negative.
        v_pump = 0.01 * softplus((pump_0 + pump_1 * a) / 0.01);

        // input power from the forward current only
        p_in = i_f * v_pump + g_0 * a * a / 2.0;
        g_in = 2.0 * p_in / (a * a);

        // input capacitance, growing with conduction and swing
        c_in = cin_0 + cin_current * i_f + cin_amplitude * a * a + cin_vrec * V(VREC, VSS);

        // pins
        I(RFP, RFN) <+ g_in * v + ddt(c_in * v);

        // output
        I(VREC, VSS) <+ -i_f + i_leak;
    end
endmodule
