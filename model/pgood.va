// ilmrect power-good comparator
`include "disciplines.vams"

module pgood(VREC, VREF, IBIAS, REFOK, PD, VSS, PGOOD, SW_N);
inout VREC, VREF, IBIAS, REFOK, PD, VSS, PGOOD, SW_N;
electrical VREC, VREF, IBIAS, REFOK, PD, VSS, PGOOD, SW_N;
electrical high;

// thresholds as ratios to VREF, so that they track the reference
parameter real k_rise = 2.42;
parameter real k_fall = 2.30;
parameter real gain = 1000;
parameter real tau_c = 2e-7;
parameter real ib_nom = 1e-7;
parameter real r_bias = 1e6;
parameter real i_q = 0.4e-6;

real vrec, v_mid, v_hys, i_bias, speed, y, y_out, enable, good;

analog function real sigmoid;
    input z;
    real z;
    sigmoid = 0.5*(1 + tanh(z/2));
endfunction

analog begin
    vrec = V(VREC, VSS);
    begin : midpoint v_mid = 0.5*(k_rise + k_fall)*V(VREF, VSS); end
    begin : hysteresis v_hys = (k_rise - k_fall)*V(VREF, VSS); end

    // bias sink; the comparator moves only as fast as its bias allows
    i_bias = V(IBIAS, VSS)/r_bias;
    I(IBIAS, VSS) <+ i_bias;
    speed = max(i_bias, 0)/ib_nom;

    // PGOOD needs REFOK high and PD low
    begin : enable_gate enable = sigmoid((V(REFOK, VSS) - 0.5*vrec)/0.025)*(1 - sigmoid((V(PD, VSS) - 0.5*vrec)/0.025)); end

    // The state is stored as (1 + y)/2, so that a start from zero is the low state.
    // A small leak toward that state keeps the node defined while there is no bias.
    // The threshold follows the gated output, as the cell's tap follows PGOOD:
    // while REFOK is low or PD high it is the rising one.
    y = 2*V(high) - 1;
    begin : gated_state y_out = enable*(1 + y) - 1; end
    begin : comparator I(high) <+ ddt(tau_c*V(high)) - speed*0.5*(tanh(gain*(vrec - v_mid + y_out*v_hys/2)) - y); end
    I(high) <+ 1e-6*V(high);

    begin : pgood_level good = 0.5*(1 + y_out); end
    I(PGOOD, VSS) <+ (V(PGOOD, VSS) - vrec*good)/1e3;
    I(SW_N, VSS) <+ (V(SW_N, VSS) - vrec*(1 - good))/1e3;

    begin : supply I(VREC, VSS) <+ i_q*tanh(vrec/0.2); end
end
endmodule
