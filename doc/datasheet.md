# sentry-ramp datasheet

sentry-ramp is the PWM ramp oscillator of a buck controller, in SKY130 with 1.8 V devices. It
delivers a triangle (TRI) for the PWM comparator and a square (SQ, and CLK at rail levels) whose
frequency is proportional to a differential control voltage Vset, 0.93 MHz at Vset = 0.06 V
and 4.5 MHz at 0.3 V at tt. The triangle amplitude is set by two reference levels and
does not follow the frequency or the supply, so the modulator gain of the controller stays put
while its frequency-lock loop moves Vset. The controller's loop absorbs the temperature and
process spread of the gain, which is 7.7 to 26.0 MHz/V over the corners.

The IP is not signed off. Its rows that are still open are listed at the end of this document.

## Principle

A four-quadrant square-law multiplier is the transconductor of a grounded MIM integrator. Its X
input is the square itself, driven differentially between VREFL and VREFH, and its Y input is
Vset, so it charges the ramp node with

    Io = k (XP - XN) Vset = ±k (VREFH - VREFL) Vset

A comparator compares TRI with SQ. Its two thresholds are therefore the two levels of SQ, VREFH
and VREFL, and the triangle runs exactly between them. A half period is C (VREFH - VREFL) / Io,
in which the reference difference cancels:

    f = k Vset / (2 C)            Vtri,pp = VREFH - VREFL (0.3 V)

where C is the whole ramp node. Each reversal of the current adds the loop delay td of the
comparator, the driver and the multiplier. A resistor Rz in series with the MIM puts the
multiplier and the comparator on the node RAMP, which runs Io Rz ahead of TRI, so the comparator
trips early by Rz C_T, with C_T the capacitance on the TRI side. Rz C_T is sized to the delay from
the crossing to the reversal of the current, which cancels the triangle's overshoot, and

    f = 1 / (2 C / (k Vset) + 4 (td - Rz C_T))

The technique
follows the journal paper that compares two electronically tunable triangular and square wave
generators built from the modular cells of one IC, Section 3.1 ("Resistor-Less Generator Using
Voltage Tunable OTA-Based Integrator and Differential Voltage Current Conveyor in Schmitt
Trigger").

## Block diagram

    VSETP VSETN                                VREFH VREFL VCM
       |    |                                    |     |    |
       v    v                                    v     v    v
     +--------+  Io   RAMP  +------+   D   +-------------+
     |  mult  |-------+---->| comp |------>|   driver    |---> SQ (comp INP)
     +--------+       | INN +------+       |             |---> CLK
      ^  ^  ^    +---------+   ^ INP       |             |
      |  |  |    |  integ  |   |           |             |
      |  |  |    | Rz, MIM |------> TRI    |             |
      |  |  |    +---------+   |           |             |
      |  |  +------------ XP, XN ----------|             |
      |  +--------------- CK (CLK) --------|             |
      |                        +---- SQ ---+-------------+
      bias: IBM to mult, IBC to comp, IBD to driver; EN powers every block down

| Block | Function |
|---|---|
| bias | beta-multiplier constant-gm reference on res_high_po, with start-up |
| mult | cross-coupled nfet_01v8_lvt quad with flipped-follower Y inputs and a wide-swing folded pmos output; its drain pairs, folds and nmos mirror are exchanged at each CLK edge, so the folds carry a constant current |
| integ | lead resistor Rz (res_high_po, 0.98 to 1.40 kOhm) from RAMP to four cap_mim_m3_1 units of 1.6 to 2.0 pF on TRI |
| comp | two-stage continuous-time comparator with no hysteresis of its own |
| driver | transmission gates from VREFH and VREFL to SQ, and buffered X levels 0.25 V above them |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high runs; low powers every block down |
| VSETP, VSETN | input | control voltage Vset = VSETP - VSETN about VCM |
| VCM | input | 0.9 V common-mode reference |
| VREFH, VREFL | input | the square's levels, VCM ± VSQ with VSQ = 0.15 V |
| TRI | output | triangle between VREFL and VREFH, the MIM's top plate |
| SQ | output | square at VREFH while TRI rises and VREFL while it falls |
| CLK | output | SQ at rail levels |

## Operating conditions

Every figure below was simulated under these conditions.

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| VCM, VREFH, VREFL | 0.9, 1.05 and 0.75 V, each through 5 kohm |
| Vset | 0.02 to 0.3 V, each side through 10 kohm |
| EN | 1.8 V logic through 1 kohm |
| TRI load | 0 to 200 fF (the PWM comparator); 100 fF in every run below |
| CLK load | 20 fF |

The five corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold
(1.98 V, -40 C) and ff_hot (1.98 V, 125 C); the slow corners take high resistor and capacitor
values and the fast corners low ones. The mismatch run is 30 fixed-seed samples at tt.

## Electrical characteristics

Min and max are over the five corners, or over the 30 mismatch samples where the conditions say
so. Typ is tt. Unless a row says otherwise the figures come from `make check` on commit 31e55e1,
whose `signoff run signoff/sentry_ramp.toml` simulates mult and integ from their extracted layout
(C only) and bias, comp and driver from their schematics. Rows marked model come from `make
sweep`, whose record ([the sweep record](sweep.md)) names the commit that it ran on.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Frequency | Vset = 0.3 V | 2.31 | 4.51 | 7.90 | MHz | 2.2 min |
| Frequency | Vset = 0.15 V | 1.16 | 2.29 | 4.09 | MHz | |
| Frequency | Vset = 0.06 V | 0.467 | 0.927 | 1.67 | MHz | |
| Frequency gain | straight-line fit, Vset 0.06 to 0.3 V | 7.69 | 14.93 | 25.99 | MHz/V | |
| Fit error | same fit, % of reading | 0.15 | 1.23 | 3.89 | % | 6 max |
| Triangle peak-to-peak | Vset = 0.3 V | 0.3048 | 0.3048 | 0.3076 | V | 0.27 to 0.33 |
| Triangle peak-to-peak | Vset = 0.15 V | 0.3051 | 0.3051 | 0.3073 | V | |
| Triangle peak-to-peak | Vset 0.01 to 0.35 V, model | 0.2996 | | 0.3044 | V | |
| CLK edges a period | Vset = 0.02 and 0.3 V | 1 | 1 | 1 | | exactly 1 |
| Duty cycle | Vset = 0.15 V, 30 mismatch samples (sigma 0.86%) | 48.95 | 50.67 | 52.27 | % | 45 to 55 |
| Supply sensitivity | Vset = 0.15 V, (max - min) / mean over 1.62, 1.8, 1.98 V | 1.10 | 1.10 | 3.16 | % | 4 max |
| Start-up | from a 1 us supply ramp, Vset = 0.02 V | 5.99 | 10.4 | 20.5 | us | 30 max |
| Start-up | from a 1 us supply ramp, Vset = 0.3 V | 0.70 | 1.05 | 1.80 | us | 30 max |
| Start-up | Vset = 0.02 V, 30 mismatch samples | 6.7 | | 19.4 | us | 30 max |
| Restart | EN high again mid-ramp, Vset = 0.3 V | 1.13 | 1.69 | 2.06 | us | |
| Restart | Vset from -20 mV to 0.02 V | 6.8 | 10.9 | 19.0 | us | |
| Supply current | enabled, Vset = 0.3 V | 107.9 | 129.0 | 167.9 | uA | 150 max at tt |
| Supply current | enabled, Vset = 0.15 V | 91.1 | 113.6 | 154.1 | uA | |
| Supply current | EN low | 0.19 | 0.22 | 0.28 | uA | |
| Period jitter | rms, about 2 MHz, estimate from .noise | 0.18 | 0.22 | 0.28 | % | 0.1 max (stretch) |

The start-up time runs from the supply at 90% to the end of the second period within 10% of the
final frequency and 20% of the final swing. The jitter is an estimate: ngspice has no periodic
noise analysis and its devices are silent in transient, so the bench integrates the
multiplier's current noise on the ramp node over a half period and adds the comparator's input
noise at the decision, both from operating points.

Internal figures from the model bench in the same run, at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| k, multiplier gain | 63.7 | 88.8 | 36.0 | 101.3 | 40.3 | uA/V2 |
| Rz, integ's lead resistor | 1168 | 1289 | 1397 | 977 | 1058 | ohm |
| c_tri, TRI side of the cell | 1.841 | 2.064 | 2.064 | 1.632 | 1.632 | pF |
| c_ramp, RAMP node | 140 | 126 | 138 | 137 | 131 | fF |
| c_sw, route switch charge per volt of RAMP - v_sw | 119 | 105 | 114 | 114 | 109 | fF |
| Loop delay at Vset = 0.3 V | 4.68 | 5.77 | 6.01 | 3.57 | 4.50 | ns |
| of which RAMP crossing to SQ | 2.11 | 3.25 | 2.87 | 1.58 | 1.78 | ns |

The lead Rz C_T (C_T being c_tri and the 100 fF load) is 2.27, 2.79, 3.03, 1.69 and 1.84 ns at
the same corners, so the loop delay that remains in each period is 4 (td - Rz C_T).

## Typical curves

Frequency against Vset at each corner: the lines are the Verilog-A model from `make sweep`, the
points are the transistors (mult and integ extracted) from the model bench that the same make
target runs first.

![Frequency against Vset](freq_vset.png)

Triangle swing against Vset, model lines and transistor points as above, with the limits of
the specification dashed.

![Triangle swing against Vset](swing_vset.png)

TRI and SQ at tt for Vset = 0.3 V, transistors with mult and integ extracted.

![TRI and SQ at tt, Vset 0.3 V](tri_sq.png)

Start-up from a 1 us supply ramp at tt, Vset = 0.3 V, transistors with mult and integ extracted.

![Start-up](startup.png)

The drawn core: mult (21,252 um2) and integ (1,468 um2).

![mult layout](mult_layout.png)

![integ layout](integ_layout.png)

`make plots` draws the curves from the runs of `make sweep` and from one start-up run at tt;
`make layout-png` draws the layout. The curves here were drawn on commit eb60863.

## Application

The references VCM, VREFH and VREFL set the operating point and the amplitude. SQ is switched
directly from VREFH and VREFL, so each edge draws the charge of the SQ node from them; the
references were characterised with 5 kohm of source impedance. The triangle's levels are those
of VREFH and VREFL, so any error or noise on them appears in the amplitude one for one.

Vset is applied differentially about VCM. The frequency is proportional to Vset from 0.06 to
0.3 V within the fit error above, and the oscillator runs down to 0.02 V, where it starts within
the start-up limit. Below about 0.06 V the multiplier's offsets (up to 113 nA that keeps its sign
with X and 131 nA that changes sign, the latter a Y offset of up to 7.0 mV, over mismatch at tt)
become a visible share of the product current, so the duty cycle and the start-up time spread
more. A negative Vset reverses the loop: the oscillator stops
with TRI held near a rail (1.61 V at tt with Vset = -20 mV) and recovers once Vset is positive
again (restart row above).

Any load on TRI adds to the ramp node and lowers the frequency in proportion, and it lengthens
the lead of Rz by about 0.1 ns for each 100 fF. The figures above include 100 fF. From 0 to
200 fF every row holds: at ss_hot and Vset 0.3 V the frequency is 2.42 MHz with no load and
2.22 MHz with 200 fF, and the triangle stays within 0.3022 to 0.3083 V at the corners that bind
(`make tri-load` on commit eb60863). With 300 fF the frequency at ss_hot falls to 2.14 MHz, below
the 2.2 MHz minimum. CLK is a logic-level copy of SQ for the controller's latch.

With EN low every block is powered down and the cell draws under 0.3 uA. SQ rests at VREFL and
CLK is low; TRI is no longer driven and falls to about 0.71 V at tt. When EN rises the
oscillator resumes with SQ high and is running again within 2.6 us.

## Model

`model/sentry_ramp.va` is a Verilog-A model for OpenVAF with the same ports. Its parameters are
taken from block benches at each corner, and its frequency agrees with the transistors within
0.78% at tt and 1.18% at worst (ss_hot) at Vset of 0.06, 0.15 and 0.3 V, against a limit of 3%.
Its equations, parameters and limits are in [the model manual](model.md), and its sweep over
Vset and its response to the Vset steps of a frequency-lock loop are in
[the sweep record](sweep.md). Those sweep figures come from the model alone.

## Open rows

The last line of `signoff run signoff/sentry_ramp.toml` is SIGNOFF OPEN. These rows are not met,
and each stands in `signoff/pending` with its reason:

- The multiplier's own rows, which this topology does not reach: output offset that keeps its
  sign 113 nA against 70 nA, Y offset 7.0 mV against 3 mV, offset that changes sign 96 nA at
  ss_hot against 80 nA, and current reversal 5.9 to 10.9 ns against 1.4 ns.
- Start-up over mismatch at ss_hot and Vset = 0.02 V, recorded outside CI by
  `make startup-ss-hot` (see `signoff/pending`).
- The jitter stretch row (below 0.1%) is missed and gates nothing. The stretch triangle row
  (within 4%) is met at every corner.
