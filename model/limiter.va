// ilmrect shunt limiter
`include "disciplines.vams"

module limiter(VREC, VSENSE, VREF, IBIAS, REFOK, VSS);
inout VREC, VSENSE, VREF, IBIAS, REFOK, VSS;
electrical VREC, VSENSE, VREF, IBIAS, REFOK, VSS;
electrical gate, boost;

// sense divider and OTA
parameter real k_t = 0.343;
parameter real g_div = 5e-8;
parameter real v_os = 0.0;
parameter real a_g = 0.0;
parameter real v_ota = 0.07;
parameter real tail_ratio = 1.0;
parameter real r_bias = 1e6;

// tail boost after REFOK
parameter real share = 0.002;
parameter real tau_b = 1e-6;
parameter real i_cap = 3e-6;

// shunt gate node and shunt law
parameter real c_m = 2.5e-12;
parameter real c_g = 0.5e-12;
parameter real v_lo = 0.2;
parameter real i_k = 1e-4;
parameter real v_th = 0.55;
parameter real v_k = 0.08;

// onset clamp and gate pull-down before REFOK
parameter real a_o = 0.85;
parameter real v_o = 0.35;
parameter real i_c = 1e-6;
parameter real v_c = 0.04;
parameter real i_pd = 5e-6;
parameter real v_pd = 0.55;
parameter real v_pw = 0.05;
parameter real v_ps = 0.05;

// rest of the block's supply current
parameter real i_q = 0.1e-6;

real vrec, vg, v_floor, ref_ok, i_bias, i_tail, i_shunt, i_boost, i_ota, x, i_clamp, i_pull, i_bound;

analog function real softplus;
    input z;
    real z;
    softplus = max(z, 0) + ln(1 + exp(-abs(z)));
endfunction

analog function real sigmoid;
    input z;
    real z;
    sigmoid = 0.5*(1 + tanh(z/2));
endfunction

analog begin
    vrec = V(VREC, VSS);
    vg = V(gate, VSS);

    // REFOK is a logic level referenced to VREC
    ref_ok = sigmoid((V(REFOK, VSS) - 0.5*vrec)/0.025);

    // bias current from the reference, sunk as a current
    i_bias = V(IBIAS, VSS)/r_bias;
    I(IBIAS, VSS) <+ i_bias;

    // divider load on VSENSE
    I(VSENSE, VSS) <+ g_div*V(VSENSE, VSS);

    // shunt law, exponential below threshold and square-law above
    begin : shunt i_shunt = i_k*pow(softplus((vg - v_th)/v_k), 2); end

    // boost: a capped share of the shunt current, switched in once a lagged REFOK passes half way
    begin : boost_lag I(boost) <+ ddt(tau_b*V(boost)) + V(boost) - ref_ok; end
    begin : boost_cap i_boost = i_cap*tanh(share*i_shunt*sigmoid((V(boost) - 0.5)/0.1)/i_cap); end
    begin : ota_tail i_ota = tail_ratio*i_bias + i_boost; end

    // The OTA's finite gain is written as an input offset that follows the
    // gate, so that the setpoint rises with the shunt current as in the cell.
    begin : ota_input x = (k_t*V(VSENSE, VSS) - V(VREF, VSS) - v_os - a_g*vg)/v_ota; end

    // The clamp is a diode from VREC onto the gate; the fit reads its level as
    // VREC above v_o scaled by a_o, which carries the level's slope with current.
    begin : onset_clamp i_clamp = (1 - ref_ok)*i_c*softplus((a_o*(vrec - v_o) - vg)/v_c); end
    begin : gate_pulldown i_pull = (1 - ref_ok)*i_pd*sigmoid((vrec - v_pd)/v_pw)*tanh(vg/v_ps); end

    // The OTA output cannot pull the gate under its floor or over VREC; the
    // floor follows VREC down at power-up, where the output devices have no supply.
    begin : gate_floor v_floor = v_lo - 0.01*softplus((v_lo - 0.5*vrec)/0.01); end
    begin : gate_bounds i_bound = 1e-5*(softplus((v_floor - vg)/0.01) - softplus((vg - vrec)/0.01)); end

    // shunt gate node
    begin : miller I(VREC, gate) <+ ddt(c_m*V(VREC, gate)); end
    I(gate, VSS) <+ ddt(c_g*vg);
    begin : ota_output I(VSS, gate) <+ i_ota*tanh(x); end
    I(VREC, gate) <+ i_clamp;
    I(gate, VSS) <+ i_pull;
    I(VSS, gate) <+ i_bound;

    // supply: shunt, tail and the rest of the block
    begin : supply I(VREC, VSS) <+ i_shunt + i_ota + i_q*tanh(vrec/0.2); end
end
endmodule
