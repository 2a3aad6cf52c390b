# Verilog-A model

`model/sentry_ramp.va` models the whole oscillator with the ports of `sentry_ramp`, so that a
controller's frequency-lock and voltage loops can be run in seconds rather than hours. It is
written for OpenVAF and is continuous-time throughout. The comparator is a tanh, each delay is a
first-order lag, and no event function is used, because OpenVAF compiles cross, timer,
transition, idtmod and absdelay but evaluates them wrongly. `make model` compiles it to
`build/model/sentry_ramp.osdi`, which ngspice loads with `pre_osdi` in a control block; the cell
is then an `N` instance of the model `sentry_ramp`.

## Equations

The comparator state y runs from -1 to +1 and is +1 while SQ is above TRI:

    on     = 1/4 (1 + tanh((V(EN) - V(VDD)/2) / ven)) (1 + tanh((V(VDD) - vdd_on) / ven))
    tau dy/dt = on tanh((V(SQ) - V(TRI)) / vcomp) - (1 - on) - y
    logic  = tanh(y / ysq)

The driver switches SQ and CLK, and the X pair with them, as y passes zero:

    V(SQ)  = (V(VREFH) + V(VREFL)) / 2 + (V(VREFH) - V(VREFL)) / 2 logic     through r_sq
    V(CLK) = V(VDD) (1 + logic) / 2                                          through r_clk

The multiplier's current follows the X pair through its own lag, and charges the TRI node:

    tau_m dr/dt = logic - r
    Io     = on (k (V(VREFH) - V(VREFL)) r (V(VSETP) - V(VSETN) - yos) + ios)
    c_tri dV(TRI)/dt = Io h(TRI)

where h falls smoothly to zero as TRI comes within vtop of VDD (sourcing) or within vbottom of
VSS (sinking). The supply draws idd while enabled and idd_off when not.

In steady state SQ switches tau ln 2 after TRI crosses it, and the current reversal is delayed
by a further tau_m, so that the charge-weighted loop delay is td = tau ln 2 + tau_m. With C the
whole TRI node, c_tri plus any load outside the cell,

    f = 1 / (2 C / (k Vset) + 4 td)        Vtri,pp = V(VREFH) - V(VREFL) + overshoot

and the overshoot, a few millivolts at 0.3 V, comes from the shape of the two lags.

## Parameters

The first seven are set by the model bench at each corner; tau and tau_m at each of the three
Vset values, where the tt column gives those at 0.3 V. The tt values come from the run named
under Agreement.

| Parameter | Unit | tt | Set by |
|---|---|---|---|
| k | A/V2 | 63.8e-6 | mult alone: slope of the odd output current against Vset, over the X swing |
| yos | V | 0.63e-3 | mult alone: the same line's zero, the Y offset |
| ios | A | -3.9e-9 | mult alone: mean output current of the two X states at Vset 0.14 V |
| c_tri | F | 1.878e-12 | whole oscillator with TRI held at 0.9 V: capacitance of the TRI node at 1 MHz |
| tau | s | 2.97e-9 | comparator and driver: time from TRI crossing SQ to SQ halfway, over ln 2 |
| tau_m | s | 3.16e-9 | loop delay less the SQ delay: the multiplier's reversal |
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
simulates the cells from `$SIGNOFF_NETLIST` (mult and integ extracted, the others from their
schematics) with the corner's models from `$SIGNOFF_HEADER`, in this order:

| Run | Circuit | Gives |
|---|---|---|
| tri_node | whole oscillator, TRI held at 0.9 V, operating point and AC at 1 MHz | c_tri, the driver's X levels |
| mult_alone | mult with X at those levels, TRI at 0.9 V, Vset 0.06 to 0.3 V in seven steps, both X states | k, yos, ios (line fit) |
| delay_0p06, delay_0p15, delay_0p3 | whole oscillator with TRI forced through each threshold at the slope of that Vset | tau, tau_m |
| osc_0p06, osc_0p15, osc_0p3 | whole oscillator free-running, from the operating point | transistor frequency, idd |
| model_0p06, model_0p15, model_0p3 | the model in the same circuit | model frequency |

The forced TRI ramps through each threshold, runs on for 5 ns and holds while the current
reverses. The current that the cell drives into TRI is the forcing source's current plus c_tri
times the slope. Its charge-weighted delay, the charge delivered after the crossing beyond the
final current over the current step, is what a half period gains from a reversal, and it is the
time constant of a first-order lag. The frequency runs start from the operating point with
TRI at 0.85 V, because after a supply ramp the X level buffers take about 4 us to settle. Each
frequency is the mean over the whole periods after 1 us. The bench prints every parameter,
both frequencies at each Vset and their error, and model.freq_err_pct, the worst of the three,
which the row model_agreement holds to 3%.

## Agreement

From the `.ci/run` of commit 842d6e0 (mult and integ extracted, bias, comp and driver from their
schematics). Frequencies in MHz, transistors against model.

| Corner | 0.06 V | 0.15 V | 0.3 V | Worst error |
|---|---|---|---|---|
| tt | 0.9375 / 0.9328 | 2.2808 / 2.2752 | 4.3974 / 4.3792 | 0.50% |
| ss_cold | 1.1889 / 1.1994 | 2.8329 / 2.8129 | 5.2670 / 5.3045 | 0.89% |
| ss_hot | 0.4777 / 0.4731 | 1.1748 / 1.1786 | 2.3034 / 2.3066 | 0.97% |
| ff_cold | 1.6811 / 1.6964 | 4.0417 / 4.0229 | 7.6035 / 7.6097 | 0.91% |
| ff_hot | 0.6600 / 0.6580 | 1.6184 / 1.6347 | 3.1599 / 3.1916 | 1.01% |

The parameters that the bench took at the same corners:

| Corner | k (uA/V2) | yos (mV) | ios (nA) | c_tri (pF) | tau at 0.06 / 0.15 / 0.3 V (ns) | tau_m at 0.06 / 0.15 / 0.3 V (ns) |
|---|---|---|---|---|---|---|
| tt | 63.81 | 0.63 | -3.9 | 1.878 | 3.46 / 3.17 / 2.97 | 4.30 / 3.76 / 3.16 |
| ss_cold | 89.33 | -2.20 | -1.4 | 2.104 | 6.99 / 5.39 / 4.54 | 4.91 / 3.99 / 3.13 |
| ss_hot | 36.34 | 1.72 | -4.5 | 2.102 | 4.86 / 4.35 / 4.02 | 4.71 / 4.39 / 3.84 |
| ff_cold | 101.55 | -1.21 | -3.4 | 1.663 | 2.49 / 2.33 / 2.23 | 3.67 / 3.06 / 2.49 |
| ff_hot | 40.34 | 1.50 | -4.8 | 1.664 | 3.26 / 2.63 / 2.51 | 3.80 / 3.66 / 3.26 |

The model also keeps the triangle. Its peak-to-peak swing after the 1 us settling, from the
waveforms of the same runs, in V, transistors against model:

| Corner | 0.06 V | 0.15 V | 0.3 V |
|---|---|---|---|
| tt | 0.3038 / 0.3046 | 0.3093 / 0.3103 | 0.3173 / 0.3180 |
| ss_cold | 0.3097 / 0.3100 | 0.3193 / 0.3186 | 0.3310 / 0.3303 |
| ss_hot | 0.3023 / 0.3029 | 0.3059 / 0.3068 | 0.3114 / 0.3121 |
| ff_cold | 0.3054 / 0.3066 | 0.3129 / 0.3139 | 0.3234 / 0.3239 |
| ff_hot | 0.3017 / 0.3029 | 0.3051 / 0.3065 | 0.3097 / 0.3116 |

Its sweep over Vset and its response to the Vset steps of a frequency-lock loop are in
[the sweep record](sweep.md).

## Limits

The model has no noise and no mismatch: ios and yos are the corner's systematic values, so the
duty spread over mismatch and the jitter estimate come only from the transistors. Its
parameters hold at the corner's supply and temperature, so it does not predict the supply
sensitivity. The bias start-up is reduced to the supply threshold vdd_on, so start-up times
from the model are short of the transistors'. The delays depend on the ramp slope; `make sweep`
interpolates tau and tau_m in Vset between the bench's three points and holds them beyond.
