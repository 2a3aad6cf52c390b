`include "disciplines.vams"

module sentry_ramp(VDD, VSS, EN, VSETP, VSETN, VCM, VREFH, VREFL, TRI, SQ, CLK);
inout VDD, VSS, EN, VSETP, VSETN, VCM, VREFH, VREFL, TRI, SQ, CLK;
electrical VDD, VSS, EN, VSETP, VSETN, VCM, VREFH, VREFL, TRI, SQ, CLK;
electrical D, M, RAMP;

// set by benches/model.tcl at each corner
parameter real k = 64e-6 from (0:inf);         // A/V2, mult alone: slope of Io against Vset over the X swing
parameter real yos = 0 from [-0.1:0.1];        // V, mult alone: intercept of that line, the Y offset
parameter real ios = 0 from [-1e-6:1e-6];      // A, mult alone: output current with Vset at the line's zero
parameter real c_tri = 1.85e-12 from (0:inf);  // F, TRI side of integ: MIM, resistor end and wiring
parameter real c_ramp = 130e-15 from (0:inf);  // F, RAMP node: mult output, comp input, resistor end and wiring
parameter real rz = 1.05e3 from (0:inf);       // ohm, integ's lead resistor from RAMP to TRI
parameter real tau = 3e-9 from (0:inf);        // s, comp and driver: SQ switches ln 2 of it after RAMP crosses
parameter real tau_m = 2e-9 from (0:inf);      // s, mult reversal: the rest of the charge-weighted loop delay
parameter real c_sw = 0;                       // F, mult route switches: charge taken from RAMP at each edge per volt of RAMP - v_sw
parameter real v_sw = 0.74;                    // V, mult route switches: RAMP at which an edge takes no charge (the mirror gate)
parameter real idd = 127e-6 from [0:inf);      // A, whole oscillator running, Vset 0.3 V
parameter real idd_off = 0.05e-6 from [0:inf); // A, EN low

// fixed by the circuit's structure
parameter real vcomp = 2e-3 from (0:inf);      // V, comparator input that takes D halfway to a rail
parameter real ven = 0.05 from (0:inf);        // V, width of the EN and supply thresholds
parameter real vdd_on = 1.2 from (0:inf);      // V, supply at which the bias starts
parameter real vtop = 0.45 from (0:inf);       // V, least drop from VDD at which mult still sources
parameter real vbottom = 0.2 from (0:inf);     // V, least RAMP at which mult still sinks
parameter real ysq = 0.05 from (0:1);          // state at which SQ and CLK are halfway, the driver's logic threshold
parameter real r_sq = 1e3 from (0:inf);        // ohm, transmission gate from VREFH or VREFL to SQ
parameter real r_clk = 500 from (0:inf);       // ohm, CLK inverter

real on, y, target, logic, reversal, io, headroom;

analog begin
    // enable and supply
    on = 0.25 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / ven))
              * (1 + tanh((V(VDD, VSS) - vdd_on) / ven));

    // comparator and first-order lag: D is +1 while SQ is above RAMP, and -1 when disabled
    y = V(D);
    target = on * tanh(V(SQ, RAMP) / vcomp) - (1 - on);
    I(D) <+ V(D) - target;
    I(D) <+ tau * ddt(V(D));

    // driver: SQ and the X pair switch as the state passes the logic threshold
    logic = tanh(y / ysq);
    I(SQ, VSS) <+ (V(SQ, VSS) - 0.5 * (V(VREFH, VSS) + V(VREFL, VSS) + V(VREFH, VREFL) * logic)) / r_sq;
    I(CLK, VSS) <+ (V(CLK, VSS) - 0.5 * V(VDD, VSS) * (1 + logic)) / r_clk;

    // multiplier current reverses along its own lag after the X pair
    reversal = V(M);
    I(M) <+ V(M) - logic;
    I(M) <+ tau_m * ddt(V(M));

    // multiplier into RAMP
    io = on * (k * V(VREFH, VREFL) * reversal * (V(VSETP, VSETN) - yos) + ios);
    if (io > 0)
        headroom = 0.5 * (1 + tanh((V(VDD, RAMP) - vtop) / ven));
    else
        headroom = 0.5 * (1 + tanh((V(RAMP, VSS) - vbottom) / ven));
    I(RAMP, VSS) <+ c_ramp * ddt(V(RAMP, VSS)) - io * headroom;

    // route switch charge, the same sign at both edges: the X state moves by 2 at each
    I(RAMP, VSS) <+ 0.5 * c_sw * (V(RAMP, VSS) - v_sw) * abs(ddt(logic));

    // lead resistor and the capacitor
    I(RAMP, TRI) <+ V(RAMP, TRI) / rz;
    I(TRI, VSS) <+ c_tri * ddt(V(TRI, VSS));

    // supply current
    I(VDD, VSS) <+ on * idd + (1 - on) * idd_off;
end
endmodule
