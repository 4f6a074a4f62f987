// ilmrect reference
`include "disciplines.vams"

module reference(VREC, PD, VSS, VREF, IB_LIM, IB_CMP, REFOK);
inout VREC, PD, VSS, VREF, IB_LIM, IB_CMP, REFOK;
electrical VREC, PD, VSS, VREF, IB_LIM, IB_CMP, REFOK;
electrical delay;

// VREF and its lag
parameter real vref0 = 0.6;
parameter real tau_r = 1e-6;
parameter real c_ref = 1e-12;

// headroom and REFOK timer
parameter real v_head = 1.05;
parameter real v_hw = 0.02;
parameter real tau_t = 2e-6;
parameter real tau_e = 5e-8;

// bias currents, PD pull-down and own supply current
parameter real ib_lim = 1e-7;
parameter real ib_cmp = 1e-7;
parameter real i_pd = 5e-8;
parameter real i_q = 0.3e-6;

real vrec, head, core, ready;

analog function real sigmoid;
    input z;
    real z;
    sigmoid = 0.5*(1 + tanh(z/2));
endfunction

analog begin
    vrec = V(VREC, VSS);

    begin : headroom head = sigmoid((vrec - v_head)/v_hw); end

    // VREF lags toward its final value through an output resistance of tau_r/c_ref
    begin : vref_lag I(VREF, VSS) <+ ddt(c_ref*V(VREF, VSS)) + c_ref/tau_r*(V(VREF, VSS) - head*vref0); end
    core = max(V(VREF, VSS), 0)/vref0;

    // REFOK timer, charged with headroom and emptied fast without it
    begin : refok_timer I(delay) <+ ddt(tau_t*V(delay)) - head*(1 - V(delay)) + (1 - head)*tau_t/tau_e*V(delay); end
    begin : refok_level ready = sigmoid((V(delay) - 0.5)/0.02); end
    I(REFOK, VSS) <+ (V(REFOK, VSS) - vrec*ready)/1e3;

    // bias currents follow the core current
    begin : bias_limiter I(VREC, IB_LIM) <+ ib_lim*core*tanh(V(VREC, IB_LIM)/0.05); end
    begin : bias_comparator I(VREC, IB_CMP) <+ ib_cmp*core*tanh(V(VREC, IB_CMP)/0.05); end

    begin : pd_pulldown I(PD, VSS) <+ i_pd*tanh(V(PD, VSS)/0.1); end
    begin : supply I(VREC, VSS) <+ i_q*tanh(vrec/0.2); end
end
endmodule
