// ilmrect load switch
`include "disciplines.vams"

module loadswitch(VREC, VOUT, SW_N, VSS);
inout VREC, VOUT, SW_N, VSS;
electrical VREC, VOUT, SW_N, VSS;
electrical drive;

parameter real g_k = 1e-3;
parameter real v_t = 0.45;
parameter real v_w = 0.08;
parameter real tau_g = 0.4e-6;
parameter real i_q = 1e-9;

real conductance;

analog function real softplus;
    input z;
    real z;
    softplus = max(z, 0) + ln(1 + exp(-abs(z)));
endfunction

analog begin
    // The gate is stored as its drive VREC - V(gate), so that a start from zero is off.
    begin : gate_ramp I(drive) <+ ddt(tau_g*V(drive)) + V(drive) - V(VREC, SW_N); end

    begin : on_conductance conductance = g_k*softplus((V(drive) - v_t)/v_w); end
    I(VREC, VOUT) <+ conductance*V(VREC, VOUT);

    begin : supply I(VREC, VSS) <+ i_q*tanh(V(VREC, VSS)/0.2); end
end
endmodule
