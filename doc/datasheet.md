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
| integ | lead resistor Rz (res_high_po, 1.45 to 2.08 kOhm) from RAMP to four cap_mim_m3_1 units of 1.6 to 2.0 pF on TRI |
| comp | two-stage continuous-time comparator with no hysteresis of its own |
| driver | transmission gates from VREFH and VREFL to SQ, and buffered X levels 0.25 V above them |

## Pins

Positions are the centres of the pin labels in um from the lower left corner of the layout, which
is 359.3 x 237.5 um (85,340 um2), as `layout/sentry_ramp.tcl` draws it.

| Pin | Direction | Function | Layer, side | Position |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | metal4, left | 1.0, 234.5 |
| VSS | supply | ground | metal5, bottom | 61.6, 0.5 |
| EN | input | high runs; low powers every block down | metal4, top | 189.4, 237.0 |
| VSETP | input | control voltage Vset = VSETP - VSETN about VCM | metal5, bottom | 267.8, 0.5 |
| VSETN | input | | metal5, bottom | 296.6, 0.5 |
| VCM | input | 0.9 V common-mode reference | metal4, left | 1.0, 33.8 |
| VREFH | input | the square's high level, VCM + VSQ with VSQ = 0.15 V | metal4, left | 1.0, 41.8 |
| VREFL | input | the square's low level, VCM - VSQ | metal4, left | 1.0, 37.8 |
| TRI | output | triangle between VREFL and VREFH, the MIM's top plate | metal5, right | 358.0, 160.2 |
| SQ | output | square at VREFH while TRI rises and VREFL while it falls | metal4, top | 177.4, 237.0 |
| CLK | output | SQ at rail levels | metal4, top | 183.4, 237.0 |

Every pin is a pad of at least 2 x 2 um on its side of the outline. The layout uses metal1 to
metal5, and metal5 only for the wiring between the blocks.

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

Min and max are over the five corners, or over the 30 mismatch samples where the conditions say so.
The other rows exclude mismatch. Over mismatch the frequency at Vset = 0.3 V was seen to fall below
2.2 MHz in some samples at ss_hot, in more of them with 200 fF on TRI, and the supply sensitivity
to exceed 4% in some samples at ss_cold. Typ is tt. Unless a row says otherwise the figures come
from `signoff run signoff/sentry_ramp.toml` on commit 2709dcc, which simulates the flat extraction
of the drawn top cell (C only), every block and the wiring between them. Rows marked model come
from `make sweep`, whose record ([the sweep record](sweep.md)) names the commit that it ran on.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Frequency | Vset = 0.3 V | 2.33 | 4.50 | 7.85 | MHz | 2.2 min |
| Frequency | Vset = 0.15 V | 1.17 | 2.30 | 4.10 | MHz | |
| Frequency | Vset = 0.06 V | 0.474 | 0.937 | 1.68 | MHz | |
| Frequency gain | straight-line fit, Vset 0.06 to 0.3 V | 7.73 | 14.86 | 25.69 | MHz/V | |
| Fit error | same fit, % of reading | 0.46 | 1.92 | 5.02 | % | 6 max |
| Triangle peak-to-peak | Vset = 0.3 V | 0.3070 | 0.3077 | 0.3136 | V | 0.27 to 0.33 |
| Triangle peak-to-peak | Vset = 0.15 V | 0.3063 | 0.3067 | 0.3109 | V | |
| Triangle peak-to-peak | Vset 0.01 to 0.35 V, model | 0.2996 | | 0.3044 | V | |
| CLK edges a period | Vset = 0.02 and 0.3 V | 1 | 1 | 1 | | exactly 1 |
| Duty cycle | Vset = 0.15 V, 30 mismatch samples (sigma 1.06%) | 48.08 | 50.82 | 52.65 | % | 45 to 55 |
| Supply sensitivity | Vset = 0.15 V, (max - min) / mean over 1.62, 1.8, 1.98 V | 1.48 | 1.48 | 3.72 | % | 4 max |
| Start-up | from a 1 us supply ramp, Vset = 0.02 V | 5.66 | 10.1 | 20.4 | us | 30 max |
| Start-up | from a 1 us supply ramp, Vset = 0.3 V | 0.83 | 1.66 | 2.61 | us | 30 max |
| Start-up | Vset = 0.02 V, 30 mismatch samples | 7.4 | | 16.6 | us | 30 max |
| Restart | EN high again mid-ramp, Vset = 0.3 V | 1.17 | 2.16 | 2.53 | us | |
| Restart | Vset from -20 mV to 0.02 V | 6.7 | 10.8 | 18.8 | us | |
| Supply current | enabled, Vset = 0.3 V | 113.0 | 142.0 | 192.0 | uA | 150 max at tt |
| Supply current | enabled, Vset = 0.15 V | 95.2 | 125.4 | 177.0 | uA | |
| Supply current | EN low, the larger mean of 10 to 15 us from power-up and 16 to 21 us after EN falls | 0.19 | 0.22 | 0.28 | uA | |
| Period jitter | rms, about 2 MHz, estimate from .noise | 0.16 | 0.19 | 0.24 | % | 0.1 max (stretch) |

The start-up time runs from the supply at 90% to the end of the second period within 10% of the
final frequency and 20% of the final swing. The jitter is an estimate: ngspice has no periodic
noise analysis and its devices are silent in transient, so the bench integrates the
multiplier's current noise on the ramp node over a half period and adds the comparator's input
noise at the decision, both from operating points.

Internal figures from the model bench in the same run, at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| k, multiplier gain | 63.7 | 88.7 | 36.0 | 101.5 | 40.4 | uA/V2 |
| Rz, integ's lead resistor | 1738 | 1917 | 2082 | 1450 | 1575 | ohm |
| c_tri, TRI side of the cell | 1.818 | 2.040 | 2.040 | 1.608 | 1.608 | pF |
| c_ramp, RAMP node | 129 | 123 | 129 | 125 | 127 | fF |
| c_sw, route switch charge per volt of RAMP - v_sw | 96 | 96 | 104 | 78 | 82 | fF |
| Loop delay at Vset = 0.3 V | 6.15 | 7.88 | 8.10 | 4.65 | 5.64 | ns |
| of which RAMP crossing to SQ | 3.93 | 5.90 | 5.33 | 2.95 | 3.28 | ns |

The lead Rz C_T (C_T being c_tri and the 100 fF load) is 3.33, 4.10, 4.46, 2.48 and 2.69 ns at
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

Vset is applied differentially about VCM. The frequency is proportional to Vset from 0.06 to 0.3 V
within the fit error above, and the oscillator runs down to 0.02 V, where it starts within the
start-up limit. Below about 0.06 V the multiplier's offsets (up to 113 nA that keeps its sign with
X and 131 nA that changes sign, the latter a Y offset of up to 7.0 mV, over mismatch at tt) become
a visible share of the product current, so the duty cycle and the start-up time spread more. A
negative Vset reverses the loop, and the oscillator stops with TRI held near a rail. TRI goes to
the top rail when SQ was at VREFL as the loop reversed (1.61 V at tt with Vset = -20 mV) and to the
bottom rail when SQ was at VREFH, where a supply ramp brings it up. From a running oscillator
either rail can occur, by the phase, and the PWM comparator reads the two as opposite duty
extremes. The oscillator recovers once Vset is positive again (restart row above).

Any load on TRI adds to the ramp node and lowers the frequency in proportion, and it lengthens the
lead of Rz by about 0.1 ns for each 100 fF. The figures above include 100 fF. From 0 to 200 fF
every row holds at the five corners without mismatch: at ss_hot and Vset 0.3 V the frequency is
2.42 MHz with no load and 2.22 MHz with 200 fF, and the triangle stays within 0.3022 to 0.3083 V at
the corners that bind (`make tri-load` on commit eb60863). With 300 fF the frequency at ss_hot
falls to 2.14 MHz, below the 2.2 MHz minimum. CLK is a logic-level copy of SQ for the controller's
latch.

With EN low every block is powered down, and the cell draws under 0.3 uA, averaged 10 to 15 us from
power-up and 16 to 21 us after EN falls. Just after EN falls from a running oscillator the current
is well above that, while the multiplier, which has no EN input, discharges its bias nodes. SQ
rests at VREFL and CLK is low; TRI is no longer driven and falls to about 0.71 V at tt. When EN
rises the oscillator resumes with SQ high and is running again within 2.6 us.

## Model

`model/sentry_ramp.va` is a Verilog-A model for OpenVAF with the same ports. Its parameters are
taken from block benches at each corner, and its frequency agrees with the transistors within
0.97% at tt and 1.35% at worst (ss_hot) at Vset of 0.06, 0.15 and 0.3 V in the run of commit
2709dcc above, against a limit of 3%.
Its equations, parameters and limits are in [the model manual](model.md), and its sweep over
Vset and its response to the Vset steps of a frequency-lock loop are in
[the sweep record](sweep.md). Those sweep figures come from the model alone.

## Open rows

The last line of `signoff run signoff/sentry_ramp.toml` is SIGNOFF OPEN. These rows are not met,
and each stands in `signoff/pending` with its reason:

- The multiplier's own rows, which this topology does not reach: output offset that keeps its
  sign 113 nA against 70 nA, Y offset 7.0 mV against 3 mV, offset that changes sign 96 nA at
  ss_hot against 80 nA, and current reversal 6.1 to 11.1 ns against 1.4 ns.
- The driver's SQ settling, 3.8 to 5.5 ns against its 3 ns budget once drawn.
- Start-up over mismatch at ss_hot and Vset = 0.02 V, recorded outside CI by
  `make startup-ss-hot` (see `signoff/pending`).
- The jitter stretch row (below 0.1%) is missed and gates nothing. The stretch triangle row
  (within 4%) is met at four corners and missed at ss_cold (0.3136 V).
