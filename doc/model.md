# Verilog-A model

`model/sentry_ramp.va` models the whole oscillator with the ports of `sentry_ramp`, so that a
controller's frequency-lock and voltage loops can be run in seconds rather than hours. It is
written for OpenVAF and is continuous-time throughout. The comparator is a tanh, each delay is a
first-order lag, and no event function is used, because OpenVAF compiles cross, timer,
transition, idtmod and absdelay but evaluates them wrongly. `make model` compiles it to
`build/model/sentry_ramp.osdi`, which ngspice loads with `pre_osdi` in a control block; the cell
is then an `N` instance of the model `sentry_ramp`.

## Equations

The comparator state y runs from -1 to +1 and is +1 while SQ is above RAMP:

    on     = 1/4 (1 + tanh((V(EN) - V(VDD)/2) / ven)) (1 + tanh((V(VDD) - vdd_on) / ven))
    tau dy/dt = on tanh((V(SQ) - V(RAMP)) / vcomp) - (1 - on) - y
    logic  = tanh(y / ysq)

The driver switches SQ and CLK, and the X pair with them, as y passes zero:

    V(SQ)  = (V(VREFH) + V(VREFL)) / 2 + (V(VREFH) - V(VREFL)) / 2 logic     through r_sq
    V(CLK) = V(VDD) (1 + logic) / 2                                          through r_clk

The multiplier's current follows the X pair through its own lag and charges the internal node
RAMP, which reaches the integrating capacitor on TRI through integ's lead resistor rz:

    tau_m dr/dt = logic - r
    Io     = on (k (V(VREFH) - V(VREFL)) r (V(VSETP) - V(VSETN) - yos) + ios)
    c_ramp dV(RAMP)/dt = Io h(RAMP) - (V(RAMP) - V(TRI)) / rz - c_sw (V(RAMP) - v_sw) |d logic/dt| / 2
    c_tri dV(TRI)/dt   = (V(RAMP) - V(TRI)) / rz - Iload

where Iload is the current that TRI delivers to the circuit outside, and h falls smoothly to zero
as RAMP comes within vtop of VDD (sourcing) or within vbottom of VSS (sinking). The last term of
RAMP's equation is the charge of the multiplier's route switches: at each edge the nodes between
its cascodes and its route switches move between the mirror gate (near v_sw) and RAMP, so each
edge takes c_sw (V(RAMP) - v_sw) from RAMP, most of it at the top turnover. The model integrates
with gear, because trapezoidal integration rings on d logic/dt and the magnitude would rectify
the ringing into a current. The supply draws idd while enabled and idd_off when not.

The comparator reads RAMP, as it does in the circuit. With C_T the TRI side (c_tri plus any load
outside the cell) and C = C_T + c_ramp the whole node, RAMP runs Io rz C_T / C ahead of TRI
between reversals, so the comparator trips while TRI is still that far short of the threshold,
and TRI covers the rest during the loop delay. A comparator on TRI would lose this lead, which
takes 4 rz C_T^2 / C off every period. At each reversal RAMP steps back by twice the lead within
a fraction of a nanosecond, away from the new threshold.

In steady state SQ switches tau ln 2 after RAMP crosses it, and the current reversal is delayed
by a further tau_m, so that the charge-weighted loop delay is td = tau ln 2 + tau_m. Between two
crossings the node must take the charge set by the two thresholds on RAMP, so

    f = 1 / (2 C / (k Vset) - 4 rz C_T^2 / C + 4 td)
    Vtri,pp = V(VREFH) - V(VREFL) - 2 Io rz C_T / C + overshoot

where the overshoot is TRI's travel from the crossing to the turnover, set by the shape of the
two lags.

## Parameters

The first eleven are set by the model bench at each corner; tau and tau_m at each of the three
Vset values. The defaults are those of `model/sentry_ramp.va`, and the bench prints its values at
each corner (see Agreement).

| Parameter | Unit | Default | Set by |
|---|---|---|---|
| k | A/V2 | 64e-6 | mult alone: slope of the odd output current against Vset, over the X swing |
| yos | V | 0 | mult alone: the same line's zero, the Y offset |
| ios | A | 0 | mult alone: mean output current of the two X states at Vset 0.14 V |
| rz | ohm | 1.05e3 | integ alone with RAMP held: the inverse of the real part of TRI's admittance |
| c_tri | F | 1.85e-12 | whole oscillator with TRI held at 0.9 V: the TRI side of integ and its wiring, at 1 MHz |
| c_ramp | F | 130e-15 | the same run: RAMP's capacitance (mult output, comp input, wiring), at 1 MHz |
| tau | s | 3e-9 | comparator and driver: time from RAMP crossing SQ to SQ halfway, over ln 2 |
| tau_m | s | 2e-9 | loop delay less the SQ delay: the multiplier's reversal |
| c_sw | F | 0 | charge that the route switches take from RAMP at an edge, per volt of RAMP - v_sw |
| v_sw | V | 0.74 | RAMP at which an edge takes no charge |
| idd | A | 127e-6 | transistors at Vset 0.3 V: mean supply current |
| idd_off | A | 5e-8 | fixed, the modes bench's EN-low current at tt |
| vcomp | V | 2e-3 | fixed, the comparator's input for half a swing |
| ven | V | 0.05 | fixed, width of the EN and supply thresholds |
| vdd_on | V | 1.2 | fixed, supply at which the bias starts |
| vtop, vbottom | V | 0.45, 0.2 | fixed, the multiplier's output compliance |
| ysq | | 0.05 | fixed, the driver's logic threshold in y |
| r_sq, r_clk | ohm | 1000, 500 | fixed, the transmission gates to SQ and the CLK inverter |

## Model bench

`benches/model.tcl` is the command bench `model` of `signoff/sentry_ramp.toml`. At each corner it
simulates the cells from `$SIGNOFF_NETLIST` (integ and mult alone from their own extractions, the
whole oscillator from the flat extraction of the top cell) with the corner's models from
`$SIGNOFF_HEADER`, in this order:

| Run | Circuit | Gives |
|---|---|---|
| integ_alone | integ with RAMP held at 0.9 V and TRI at 0.9 V, AC at 1 MHz on TRI | rz |
| tri_node | whole oscillator, TRI held at 0.9 V, operating point and AC at 1 MHz on TRI | c_tri, c_ramp, the driver's X levels |
| mult_alone | mult with X at those levels, TRI at 0.9 V, Vset 0.06 to 0.3 V in seven steps, both X states | k, yos, ios (line fit) |
| delay_0p06, delay_0p15, delay_0p3 | whole oscillator with TRI forced through each threshold at the slope of that Vset | tau, tau_m |
| delay_zero_0p06, delay_zero_0p15, delay_zero_0p3 | the same forced TRI with Vset = 0 | the switch charge and offsets to take out of the reversal, c_sw, v_sw |
| osc_0p06, osc_0p15, osc_0p3 | whole oscillator free-running, from the operating point | transistor frequency, idd |
| model_0p06, model_0p15, model_0p3 | the model in the same circuit | model frequency |

With RAMP held, TRI's admittance in integ_alone is jw C + 1/rz exactly, since the kit's poly
resistor and MIM are linear. In tri_node the current through rz is (1 - V(RAMP)) / rz per volt
on TRI, and all of it goes into RAMP's capacitance, so c_ramp = Im((1 - V(RAMP)) / (rz V(RAMP))) / w
and c_tri = Im(Y - (1 - V(RAMP)) / rz) / w, with Y the admittance at TRI. The AC point is 1 MHz
rather than higher, because part of RAMP's capacitance falls away above a few MHz while the
ramps see the low-frequency value.

The forced TRI ramps through each threshold, runs on for 5 ns and holds while the current
reverses. The delays are timed from RAMP crossing SQ, which is what the comparator sees. The
current that mult drives into RAMP is the forcing source's current plus c_tri times the slope of
TRI plus c_ramp times the slope of RAMP. The same run with Vset = 0 carries only the offsets and
the route switches' charge, so the difference of the two currents, put on one time grid by
ngspice's linearize, is the reversal alone. Its charge-weighted delay, the charge delivered
after the crossing beyond the final current over the current step, is what a half period gains
from a reversal, and it is the time constant of a first-order lag. The lead through rz does not
change this, because the node is on its steady ramp at each crossing. The charge of the
Vset = 0 current after each crossing, against the RAMP level there, gives c_sw and v_sw by a line
through the six crossings. The frequency runs start from the operating point with TRI at
0.85 V, because after a supply ramp the X level buffers take about 4 us to settle. Each
frequency is the mean over the whole periods after 1 us. The bench prints every parameter,
both frequencies at each Vset and their error, and model.freq_err_pct, the worst of the three,
which the row model_agreement holds to 3%.

## Agreement

The tables below come from `make check` on commit 31e55e1 (mult and integ extracted, bias, comp and
driver from their schematics, every run integrated with gear). That was before Rz went from 9 to
14 um and before bias, comp, driver and the top were drawn, so they describe the earlier circuit. In
`signoff run signoff/sentry_ramp.toml` the bench prints the current parameters and frequencies at
each corner into `build/signoff/sentry_ramp/spec/model/CORNER/command.log`. The datasheet gives the
agreement, and k, rz, c_tri, c_ramp and c_sw at each corner, from the run of commit 2709dcc with
the whole top extracted.

Frequencies in MHz, transistors against model.

| Corner | 0.06 V | 0.15 V | 0.3 V | Worst error |
|---|---|---|---|---|
| tt | 0.9276 / 0.9203 | 2.2900 / 2.2767 | 4.5095 / 4.4757 | 0.78% |
| ss_cold | 1.1915 / 1.2027 | 2.9059 / 2.8763 | 5.5473 / 5.5689 | 1.02% |
| ss_hot | 0.4674 / 0.4619 | 1.1610 / 1.1609 | 2.3137 / 2.3074 | 1.18% |
| ff_cold | 1.6678 / 1.6737 | 4.0878 / 4.0431 | 7.8957 / 7.8484 | 1.09% |
| ff_hot | 0.6466 / 0.6435 | 1.6009 / 1.6122 | 3.1668 / 3.1897 | 0.72% |

The parameters that the bench took at the same corners:

| Corner | k (uA/V2) | yos (mV) | ios (nA) | rz (ohm) | c_tri (pF) | c_ramp (fF) | c_sw (fF) | v_sw (V) | tau at 0.06 / 0.15 / 0.3 V (ns) | tau_m at 0.06 / 0.15 / 0.3 V (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 63.69 | 0.45 | -3.1 | 1168 | 1.841 | 140 | 119 | 0.747 | 3.55 / 3.24 / 3.04 | 3.31 / 2.91 / 2.57 |
| ss_cold | 88.83 | -2.49 | -0.7 | 1289 | 2.064 | 126 | 105 | 0.780 | 7.17 / 5.55 / 4.68 | 3.21 / 2.83 / 2.52 |
| ss_hot | 35.96 | 1.55 | -3.6 | 1397 | 2.064 | 138 | 114 | 0.734 | 4.98 / 4.47 / 4.14 | 4.15 / 3.66 / 3.14 |
| ff_cold | 101.34 | -1.44 | -2.6 | 977 | 1.632 | 137 | 114 | 0.755 | 2.55 / 2.39 / 2.28 | 2.71 / 2.31 / 1.99 |
| ff_hot | 40.32 | 1.36 | -3.8 | 1058 | 1.632 | 131 | 109 | 0.715 | 3.40 / 2.70 / 2.57 | 3.51 / 3.09 / 2.72 |

v_sw comes out at the nmos mirror's gate voltage, as it should. The triangle's peak-to-peak
after the 1 us settling, from the waveforms of the same runs measured by `measure.tcl`'s
oscillation procedure, in V, transistors against model:

| Corner | 0.06 V | 0.15 V | 0.3 V |
|---|---|---|---|
| tt | 0.3049 / 0.3009 | 0.3051 / 0.3013 | 0.3047 / 0.3011 |
| ss_cold | 0.3060 / 0.3026 | 0.3072 / 0.3032 | 0.3073 / 0.3036 |
| ss_hot | 0.3053 / 0.3012 | 0.3055 / 0.3016 | 0.3054 / 0.3014 |
| ff_cold | 0.3051 / 0.3008 | 0.3053 / 0.3012 | 0.3051 / 0.3012 |
| ff_hot | 0.3070 / 0.3024 | 0.3066 / 0.3027 | 0.3068 / 0.3030 |

The model's triangle is 3.4 to 4.6 mV short of the transistors' at every corner and Vset, all of
it at the top turnover, where the route switches' charge lands on RAMP. The model takes that
charge during the turnover itself; where the transistors differ from it was not isolated. The
closed form for f above leaves the switch charge out, so it reads a little fast (at ss_cold and
Vset 0.3 V, 5.43 MHz against 5.57 MHz for the model run, in the review of the change), and the
model runs, not the closed form, are what the row model_agreement judges.

Its sweep over Vset and its response to the Vset steps of a frequency-lock loop are in
[the sweep record](sweep.md).

## Limits

The model has no noise and no mismatch: ios and yos are the corner's systematic values, so the
duty spread over mismatch and the jitter estimate come only from the transistors. Its
parameters hold at the corner's supply and temperature, so it does not predict the supply
sensitivity. The bias start-up is reduced to the supply threshold vdd_on, so start-up times
from the model are short of the transistors'. c_ramp is linear and taken at 1 MHz, where the
ramps are set; the transistors' RAMP has less capacitance above a few MHz, so the model's step of
RAMP at each reversal is slower than theirs, by a fraction of a nanosecond. The delays depend on the ramp slope; `make sweep`
interpolates tau and tau_m in Vset between the bench's three points and holds them beyond.
