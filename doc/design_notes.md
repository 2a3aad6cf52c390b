# Design notes

These notes keep the reasons behind the sizes and every design failure met so far, with its cause
and fix. Each figure names its run and says whether mult and integ were simulated from the
schematic or from their extraction; bias, comp and driver are always the schematic.

## mult

The quad (M1 to M4, nfet_01v8_lvt 2.4/7.5, each two fingers of 1.2 um as drawn) has XP and XN
on its gates and the two Y levels on its sources. The output is the difference of two drain sums,
IB - IA = 2 K (XP - XN)(YP - YN), with K of one device (about 32 uA/V2). Each drain sum is fed by
four pfet_01v8 source units and folded through a pmos cascode (MCA, MCB), and an nmos mirror
(MN0, MN1) subtracts one fold from the other at OUT.

The folds carry a constant current. The quad's drains are paired, M1 with M4 on Q14 and M2 with
M3 on Q23, and each pair reaches the fold nodes through one of four nfet switches (MDA14, MDB14,
MDA23, MDB23). At each edge of CK, which is the oscillator's CLK, the pairs change fold nodes
while X changes sign, so A always carries f(XH - YSP) + f(XL - YSN) and B always
f(XL - YSP) + f(XH - YSN), and neither fold node moves. Behind its cascode, each fold then passes
one of two pfet switches, to OUT or to the mirror input NB. This route swap reverses the output
again: OUT = (I_P - IA) - (I_P - IB) while S is high and the opposite while S is low. The nmos
mirror exchanges its two devices at the same edge through four nfet switches at the cascode
drains N0 and N1, so MN0 is the diode while S is high and MN1 while S is low. Swapping only the
routes while X flips would cancel the reversal and stop the oscillator, which is why the drain
pairs swap with them.

The source current I_P must exceed the larger drain sum, or that fold starves. The replica (MR3,
MR4, one finger of M3 and M4 each) carries half the current of the YSN node, I3 + I4, which
exceeds either drain sum while Vset is positive and is the same in both X states, so the pmos
mirror input never steps. Four source units against two in the mirror input give
I_P = I3 + I4 + 2 uA, where the 2 uA from MB8 keeps the folds alive near Vset = 0. The sources
are pfet_01v8 at W/L 4, which keeps their Vdsat near 0.2 V at ss_cold, where 1.62 V leaves only
0.52 V above TRI = 1.1 V for a source and a cascode. Their current is constant, so they grew to
40/10 to lower their mismatch without slowing the step. Their gate PIN carries about 30 pF, so
MU1 to MU3 pull it down while the replica drain RP is still low after power-up. MB6 and MB9 are
half a unit at the same length, so VBN and VBC keep their scale.

The nmos mirror still carries half of every step, because its input changes from one fold to the
other at each edge, a change of the product current. Its mismatch now changes sign with the
current, so it stays at 2.5/4 for speed. The X step itself reaches OUT through the route
switches at once, so the reversal is half a switch delay and half the mirror's lag.

The Y sources are flipped voltage followers. MF1 and MF2 are the same device and length as the
quad, with their bodies on VSS like the quad's. The follower sets YS + Vt(YS) = Y - Vov_f, and the
quad conducts with X - YS - Vt(YS), so the body effect of the quad cancels against the follower's
and the product stays linear in Y without deep n-wells. The shunts MS1 and MS2 run in triode on
purpose, so the headroom row leaves them out. They are 3/1.5: at ss_cold and Vset = 0.3 V, MS2 must
sink about 30 uA at 0.14 V of YSN, and the earlier 1.3/1.5 pulled FN up until MIF2 left saturation,
which compressed Y by 16%.

X reaches the gates lifted by 0.25 V (XH about 1.30 V, XL about 1.00 V at tt). The quad's smallest
overdrive is then the lift - 0.3 V + Vov_f, and its largest the lift + 0.3 V + Vov_f.

The phases come from CK through a non-overlapping generator of two cross-coupled NOR gates. S and
SN are never high together, so their complements SB and SNB are never low together. The nmos
route switches take S and SN and the pmos ones SB and SNB, so every route switch breaks before
the other makes and OUT is never tied to NB through A2, B2, N0 or N1. The drain switches take SB
and SNB, so they make before they break and the quad drains never float. The output inverters'
pmos are 0.25 um long because with EN low one of them is off with the supply across it.

### Offset routes

The duty error is -Ioo / (2 Io), where Ioo is the part of the output offset that keeps its sign
when X flips, and Io is 2.87 uA at tt and Vset = 0.15 V. A mismatch that changes sign with the
current (e) does not move the duty. It adds to the magnitude of Io in both halves, like a Y
offset, so at Vset = 0.02 V it slows or stalls the start-up together with Ioo. The landed design
had 110 nA of Ioo (sigma, sensitivity run at tt and Vset = 0.15 V): the quad 62, the pmos sources
70, the nmos mirror 57 and the folded cascodes 9 nA. The routes were compared on that split
before any was built. The estimates in the table move each part to Ioo or e as the route does.
The chosen route's figures are measured on its schematic.

| Route | Ioo sigma | e sigma | Step path | Headroom | Switch charge | X load |
|---|---|---|---|---|---|---|
| landed | 110 nA | about 35 nA (Y offset) | A through the fold node, which slews; B through the mirror | 59 mV at ss_cold, 64 mV at ff_hot, output at 1.12 V | none | 233 fF |
| constant folds (drain and route swap) | 85 nA (est.: quad, mirror, cascodes) | 78 nA (est.: sources, Y offset) | A and B swap at the route switches at once; the mirror input still steps by the product current | quad drains one lvt Vgs below VDD, about 190 mV of quad margin at ss_cold; about 10 mV of cascode margin to the route switches | drain and route switches in complementary pairs, the same at both edges | unchanged |
| mirror exchange alone | 94 nA (est.: quad, sources, cascodes) | 67 nA (est.: mirror, Y offset) | as landed, fold nodes still slew | as landed, plus the exchange switches at N0, N1 | exchange switches only | unchanged |
| one quad side against a DC sink | over 88 nA (est.: a quad of twice the area for the same k, plus the sink against the sources) | | no mirror, a pure delay | as landed | none | about 466 fF, over mult_cx |
| constant folds and mirror exchange (built) | 59 nA | 57 nA at tt, 40 nA at ss_hot | as constant folds | 59 mV at ss_cold, 64 mV at ff_hot, output at 1.12 V | 7 to 14 fC out of OUT at each edge (see below) | 233 fF |

The DC sink halves the output current, so it needs twice the quad, which breaks the 300 fF of
mult_cx, and its sink is matched to the sources with the same mismatch as today's folds. The
mirror exchange alone moves the mirror to e but leaves the fold nodes slewing. Constant folds
remove the slewing and move the sources to e, and with the exchange only the quad and the
cascodes remain in Ioo. That combination was built. The measured figures are from
`signoff sim signoff/sentry_ramp.toml mult_dc --schematic` over 30 samples at tt (Ioo and e) and
at ss_hot (e), `signoff sim signoff/headroom.toml mult_headroom` with the output raised to
1.12 V once by hand, and `mult_step` at Vset = 0 (switch charge).

### Headroom

Vds - Vdsat in mV, worst over both X states and the output at 0.70 and 1.10 V, Vset = 0.3 V, from
`signoff run signoff/headroom.toml` in `make check` on commit 2a2c754 (schematic, since the bench needs the devices by name and the
extraction changes capacitance only). Every device keeps the 50 mV of the row mult_headroom at
every corner, and at the eight crossings (see below). The switches are left out, as they are meant
to run in triode.

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quad M1 to M4 | 381 | 193 | 169 | 594 | 575 |
| replica MR3, MR4 | 655 | 589 | 408 | 870 | 698 |
| followers MF1, MF2 | 220 | 341 | 136 | 280 | 74 |
| follower sources MIF1, MIF2 | 574 | 333 | 403 | 746 | 804 |
| pmos sources MPA1 to MPB4 | 90 | 60 | 89 | 94 | 120 |
| mirror input MP0A, MP0B | 241 | 213 | 238 | 244 | 263 |
| mirror cascode MP0C | 763 | 926 | 589 | 876 | 544 |
| folded cascodes MCA, MCB | 280 | 151 | 80 | 463 | 397 |
| nmos mirror MN0, MN1 | 88 | 121 | 113 | 69 | 64 |
| nmos cascodes MN0C, MN1C | 131 | 129 | 65 | 178 | 113 |
| bias and start-up MB1 to MB10 | 402 | 157 | 226 | 507 | 170 |
| least (row mult_headroom) | 88 | 60 | 65 | 69 | 64 |

The output is RAMP, whose 1 ns mean stays within 0.741 and 1.072 V at every corner (see integ,
RAMP below), so the two levels of the bench cover it. With the output at 1.12 V the least margin
was 59 mV at ss_cold and 64 mV at ff_hot (once by hand, on the schematic before Rz). The drain switches
hold Q14 and Q23 one lvt Vgs below VDD (0.98 V at ss_hot), which takes the quad's margin from
about 500 to 185 mV there and leaves it far above the row.

### Offsets

Offset currents over 30 samples. The landed sigma is from the sensitivity run of commit 8babb03
and its worst from the extracted run of that commit; the others are from `signoff sim
signoff/sentry_ramp.toml mult_dc --schematic` on the final schematic, and the extracted ones from
`make check` on commit 2a2c754. The extracted cell has its fingers as separate devices, so its
draws differ from the schematic's.

| | Ioo sigma | Ioo worst | e sigma | e worst | Y offset worst |
|---|---|---|---|---|---|
| landed, tt | 110 nA | 320 nA | | | 5.1 mV |
| final schematic, tt | 59 nA | 128 nA | 57 nA | 103 nA | 5.4 mV |
| final schematic, ss_hot | 40 nA | 84 nA | 39 nA | 68 nA | 6.1 mV |
| final extracted, tt | 63 nA | 113 nA | 65 nA | 131 nA | 7.0 mV |
| final extracted, ss_hot | 43 nA | 73 nA | 44 nA | 96 nA | 8.7 mV |

Ioo is now the quad alone, which the 300 fF X row holds. e is the pmos sources, the nmos mirror
and the Y offset (quad and followers), and it is printed by mult_dc as e_na at Vset = 0. The row
mult_e holds it at ss_hot, where the product current at Vset = 0.02 V is least (0.227 uA). There
the start-up of the nominal part takes 7.8 us before its first period and 5.6 us a period (C_TRI
2.1 pF). Two periods fit in the 22 us left of the 30 us limit while each lasts no more than twice
the nominal one. With the budgeted 70 nA of Ioo, that holds for an e down to -80 nA, which is
the row's limit. The Y offset row mult_yos now includes e, since e and a Y offset are the same
error at the output.

### Step response

`benches/mult_step.sp` switches X and CK through the driver itself (D from a 1 kOhm source with
0.2 ns edges, the references through 5 kOhm) with OUT held at 0.9 V. `measure.tcl step` prints
the 10 to 90% time of the output current's reversal, from the first 10% point to the last 90%
point so that a switching spike does not end it, and the charge-weighted delay, which is the
pure delay that would move the same charge. Both are the worst of the two edges.

Worst edge, on the schematic (`signoff sim signoff/sentry_ramp.toml mult_step --schematic`). The
landed row is the netlist of commit 7176886 run with the same bench and measurement; the landed
extracted figure with the earlier first-crossing measurement was 5.3 to 9.4 ns. The extracted
rows are from `make check` on commit 2a2c754.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| landed, 10 to 90% | 5.6 ns | 4.3 ns | 7.3 ns | 3.9 ns | 6.9 ns |
| landed, charge-weighted | 3.5 ns | 3.2 ns | 4.4 ns | 2.7 ns | 4.0 ns |
| final, 10 to 90% | 6.1 ns | 5.3 ns | 7.9 ns | 4.6 ns | 8.1 ns |
| final, charge-weighted | 3.0 ns | 3.1 ns | 3.8 ns | 2.4 ns | 3.4 ns |
| final extracted, 10 to 90% | 8.1 ns | 7.3 ns | 10.9 ns | 5.9 ns | 10.8 ns |
| final extracted, charge-weighted | 3.7 ns | 4.2 ns | 4.6 ns | 2.9 ns | 4.6 ns |

The route swap reverses half of the current at once, and the other half follows the mirror, so
the 10 to 90% time is the mirror's tail while the charge-weighted delay, which is what the loop
sees, is about the landed one.

### Switch charge

At each edge A2, B2, N0 and N1 change from one of OUT and NB to the other. NB sits at the
mirror's Vgs (0.74 V at tt) and OUT at TRI, so each of these nodes carries its capacitance times
TRI - NB across the edge. With OUT held at 0.9 V and Vset = 0 in mult_step, the charge that
leaves OUT is 7.4 to 13.7 fC at each edge and the same at both edges within 0.4 fC (final
schematic: 10.8 and 11.2 fC at tt, 7.4 and 7.6 fC at ss_cold, 13.3 and 13.4 fC at ss_hot). In
the oscillator TRI - NB is about 0.3 V at the top turnover and near zero at the bottom one, so
most of it lands at the top, where it cuts the overshoot (7.6 mV at ss_hot and Vset = 0.02 V).
The first phase generator, two inverters in a row, let SN lead S by one inverter delay. At one
edge every pmos route switch was on while every nmos one was off, and at the other the reverse,
so OUT was tied to NB and the quad drains floated. The output current spiked to about 85 uA and
the top edge took 20 to 30 fC against a few fC at the bottom. The non-overlapping generator
removed both. The route switches were kept small (8/0.35 pfet, 4/0.15 nfet), because 12/0.35
and 8/0.15 raised the triangle at ss_cold from 0.3261 to 0.3284 V (osc, schematic).

## integ

integ is the MIM capacitor and a lead resistor Rz in series with it. The multiplier's output and
the comparator's INN sit on RAMP, Rz (R1, res_high_po_2p85, 2.85/9.0, 1.17 kOhm at tt) joins RAMP to the MIM, and
the MIM's top plate is the TRI pin. Between reversals the multiplier's current flows through Rz,
so V(RAMP) = V(TRI) + Io Rz and the comparator trips while TRI is still Io Rz short of SQ. TRI then
runs on for the delay t_c from the crossing to the reversal of the A half of the current, and
peaks at

    V(TRI) = VREF + S (t_c - Rz C_T)

with S the ramp slope and C_T the capacitance on the TRI side of Rz (the MIM, the 100 fF load on
the pin and its wiring). The lead scales with Io, so it cancels the overshoot at every Vset. Rz C_T
is sized to t_c and not to the whole loop delay td = t_c + tau_B: the B half of the current follows
the nmos mirror's lag tau_B, which stretches the period but does not move the peak, so a lead of
td would leave each peak short by S tau_B.

t_c is read by `measure::peak_delays` as the time from RAMP crossing SQ to the extreme of TRI,
mean over the turnovers in the second half of the record. At tt, from the uncompensated triangle
of `make check` on commit 2a2c754 (mult and integ extracted, Vset 0.3 V), it is 2.53 ns at the top
and 1.95 ns at the bottom, 2.24 ns on average. C_T is 1.81 pF of integ plus 0.13 pF, so Rz is
1.15 kOhm. In the kit's model that the benches load, res_high_po is a head of about 115 ohm at one
end and a body of 325 ohm/sq over L + 0.25 um, so 9.0 um of 2.85 um body give 1168 ohm at tt. The
body is wide so that its mismatch (2.06% / sqrt(W L), 0.4%) and the head's stay small.

Rz C_T follows the passives, t_c the transistors. At the locked corners, where slow transistors
come with high res and cap, the two track. Rz and C_T (c_tri of the model bench and the 100 fF
load) are from `make check` on commit 31e55e1, Rz C_T from integ_lead in the same run, and t_c
from osc at Vset 0.3 V, before Rz on commit 2a2c754 and with it on 31e55e1 (mult and integ
extracted; the run before Rz integrated with the trapezoidal rule, the one with Rz with gear):

| Corner | Rz (ohm) | C_T (pF) | Rz C_T (ns) | t_c before, top / bottom (ns) | t_c with Rz (ns) | tri_pp before / with Rz (V) | freq_min before / with Rz (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1168 | 1.94 | 2.27 | 2.53 / 1.95 | 2.51 / 2.12 | 0.3180 / 0.3048 | 4.40 / 4.51 |
| ss_cold | 1289 | 2.16 | 2.79 | 4.30 / 4.00 | 4.27 / 3.02 | 0.3284 / 0.3073 | 5.29 / 5.55 |
| ss_hot | 1397 | 2.16 | 3.03 | 3.55 / 2.82 | 3.52 / 2.80 | 0.3153 / 0.3054 | 2.28 / 2.31 |
| ff_cold | 977 | 1.73 | 1.69 | 1.82 / 1.56 | 1.86 / 1.65 | 0.3227 / 0.3051 | 7.63 / 7.90 |
| ff_hot | 1058 | 1.73 | 1.84 | 1.68 / 1.77 | 1.67 / 1.96 | 0.3154 / 0.3076 | 3.15 / 3.17 |

ss_cold keeps the largest triangle because its comparator is slowest there and t_c outruns the
lead by 1.5 ns at the top. Every corner now meets the stretch band of 0.288 to 0.312 V. What is
left above 0.300 V is mostly at the top turnover, where the route switches' charge lands. The lead
also removes 4 Rz C_T from each period. The linearity at ss_cold went from 5.95% to 3.89% and at
ff_cold from 4.71% to 2.95% (extracted, the same two runs), because the fixed time added to every
period is now 4 (td - Rz C_T).

With every block drawn the crossing-to-peak delay grew by 1.0 to 2.2 ns, mostly in the comparator
and the driver (see the layout failures), and the 9 um Rz left 0.3299 V at ss_cold and a linearity
of 6.24% there. Rz is now 14 um. From `signoff run` on commit 2709dcc, every block extracted,
Vset 0.3 V (Rz C_T from integ_lead in signoff/core.toml, t_c from osc):

| Corner | Rz C_T (ns) | t_c top / bottom (ns) | tri_pp (V) |
|---|---|---|---|
| tt | 3.38 | 4.11 / 3.77 | 0.3077 |
| ss_cold | 4.16 | 6.27 / 5.50 | 0.3136 |
| ss_hot | 4.52 | 5.49 / 5.12 | 0.3070 |
| ff_cold | 2.52 | 3.10 / 2.86 | 0.3093 |
| ff_hot | 2.73 | 3.10 / 3.39 | 0.3086 |

The lead is still short of t_c, most at ss_cold, where the comparator is slowest. A longer Rz
closes that gap on the extraction but overshoots on the schematic where fast transistors meet
high passives: at 18 um the extracted triangle was 0.3063 to 0.3130 V, while tri_pp_rc at that
crossing fell to 0.2751 V (single runs, with the comparator before its resize), so 14 um keeps
both inside the band with margin.

At the passive crossings the lead and the delay part most. From `signoff/crossings.toml` in
`make check` on commit 31e55e1, on the schematic (Rz C_T from integ_lead, t_c from osc with Rz in
place, Vset 0.3 V):

| Crossing | Rz C_T (ns) | t_c top / bottom (ns) | tri_pp (V) |
|---|---|---|---|
| ff, 1.98 V, res and cap high, -40 C | 2.69 | 1.61 / 1.94 | 0.2953 |
| ff, 1.98 V, res and cap high, 27 C | 2.77 | 1.47 / 2.21 | 0.2985 |
| ff, 1.98 V, res and cap high, 125 C | 2.92 | 0.78 / 2.86 | 0.3014 |
| ss, 1.62 V, res and cap low, -40 C | 1.59 | 3.18 / 2.32 | 0.3132 |
| ss, 1.62 V, res and cap low, 27 C | 1.63 | 3.04 / 2.07 | 0.3099 |
| ss, 1.62 V, res and cap low, 125 C | 1.72 | 3.07 / 1.83 | 0.3086 |

Fast devices with high passives at -40 C give the smallest triangle and slow devices with low
passives at -40 C the largest, as the lead predicts, and both stay well inside 0.27 to 0.33 V
(row tri_pp_rc). The stretch band is met at every locked corner, not at these crossings (0.3132 V
with slow devices and low passives at -40 C). The top delays are read with Rz in place, where the
route switches' charge lands on the turnover, so they are less regular than the uncompensated
ones above.

### RAMP

RAMP carries mult's output, comp's input, Rz's end and about 20 fF of wiring, 0.12 to 0.14 pF in
all by the model bench. At each reversal it steps by 2 Io Rz. The route switches of mult add a
spike of a fraction of a nanosecond while they are open, most of it at the top turnover. From the
osc runs at Vset 0.3 and 0.02 V in `make check` on commit 31e55e1, RAMP's extremes are 0.714 and
1.138 V (ff_cold low, ff_hot high), and its 1 ns mean stays within 0.740 and 1.071 V. At the
1.62 V corners the raw peak is 1.094 V at ss_cold and 1.115 V at ss_hot. The headroom bench holds mult's output at 0.70 and 1.10 V, so the row
mult_headroom covers RAMP while mult drives it. At 1.13 V, which holds the spikes too, the least
margin is 58 mV at ss_cold and 52 mV at ss_hot, but 21 mV at ff, 1.62 V, 125 C (one run each of
the headroom bench at that level), so the spike is left to the switches' own open interval.

### Kickback on RAMP

Behind Rz the comparator's input charge no longer meets the MIM at once: RAMP alone takes a fast
kick for Rz times its capacitance. The comparator's delay bench now drives INN through integ, with
a capacitor for the rest of RAMP and the pin load on TRI, and takes the kick as the difference to
an unloaded copy of the same network. The kick that can spoil a decision is the one between the
crossing and the switch of SQ, since afterwards SQ is 0.3 V away. Its limit is the ramp's travel
during the comparator's own delay at the slowest ramp: at ss_hot and Vset 0.02 V the ramp runs at
0.096 mV/ns (TRI 0.305 V at 0.157 MHz, extracted), and the comparator at that slope decides
3.2 ns after the crossing (mean of 6.46 ns rising and -0.01 ns falling, which differ by its
offset), a travel of 0.31 mV. The row comp_kick takes 0.3 mV at 0.1 mV/ns at every crossing.

In `make check` on commit 31e55e1 the kick from each crossing until SQ switches reads 0.035 to
0.139 mV at 0.1 mV/ns over the twelve crossings (schematic), against 0.3 mV. It is largest with
fast devices, and at the locked slopes of Vset 0.3 V (1.6 to 5.9 mV/ns) it was 0.06 to 0.36 mV
in single runs at three crossings with the first Rz of 1.05 kOhm, against a travel of 2 to 8 mV there.

The coupling of SQ's own step through the input pair onto RAMP is larger, 0.5 to 0.8 mV, but it
comes once SQ has switched, 0.3 V from the next threshold, and it is printed by the bench as
sq_step_mv without a bound. So the comparator was not changed: neither input followers nor a split
MIM is needed for the kick, and the row clk_edges reads exactly one CLK edge in every period at
Vset 0.02 and 0.3 V at every corner (`make check` on commit 31e55e1). comp keeps its 12.9 mV of offset sigma (E4), which moves the
triangle's centre and neither its amplitude nor the duty. The resize for 3 mV that was withdrawn
(see comp below) had its kick measured on a 2 pF node over the whole switch of SQ; against the
decision kick on RAMP it would need measuring again, which was not done in this change.

### Noise

Rz makes its thermal noise in .noise with the kit's models that the benches load: integ alone,
driven on RAMP, gives 4.4 nV/rtHz on TRI at tt, the square root of 4kT times 1168 ohm (one run). The
comparator's input in the jitter bench is RAMP of an integ instance, so Rz's noise is part of the
comparator's share. The bench also prints the part that Rz's 4kTR alone takes through the
comparator's transfer, rz_part_ps, for the record. In `make check` on commit 31e55e1 that part
was 129 ps of the period's rms at tt (0.027% of the 2.07 MHz period), within the comparator's
785 ps, beside 698 ps from the multiplier. The estimate is 0.180 to 0.277% over the corners, and
the stretch row (0.1%) stays missed, as before.

### TRI load

A load on TRI adds to C_T, so it lengthens the lead and slows the oscillator. From osc at
Vset 0.3 V with mult and integ extracted (`make tri-load` on commit eb60863, whose circuits and
benches are those of 31e55e1):

| TRI load | ss_hot | ss_cold | ff_cold |
|---|---|---|---|
| 0 fF | 2.416 MHz, 0.3060 V | 5.782 MHz, 0.3083 V | 8.311 MHz, 0.3065 V |
| 100 fF | 2.315 MHz, 0.3054 V | 5.553 MHz, 0.3073 V | 7.900 MHz, 0.3052 V |
| 200 fF | 2.222 MHz, 0.3048 V | 5.345 MHz, 0.3061 V | 7.537 MHz, 0.3022 V |
| 300 fF | **2.135 MHz**, 0.3043 V | 5.145 MHz, 0.3055 V | 7.190 MHz, 0.3032 V |

freq_min binds first, at ss_hot, between 200 and 300 fF (bold: missed). The triangle keeps
within the stretch band at every load, since each 100 fF lengthens the lead by about 0.1 ns. The
rows hold for 0 to 200 fF on TRI, and the datasheet gives that range.

## comp

The comparator is unchanged: an lvt input pair (4/0.25) with pfet_01v8_lvt diode loads, a second
lvt pair, the push-pull into node X, and the output inverters. Its input offset is 12.9 mV sigma,
mostly from the diode loads (8.9 mV) and the input pair (7.7 mV), by a sensitivity run at tt. The
offset moves both thresholds alike, so it shifts the triangle's centre and not its amplitude or
duty.

A resize for 3 mV was built and withdrawn. Poly resistor loads, a 12/1 lvt pair with 12 uA of tail
and a second resistor-loaded gain stage gave 2.69 mV sigma (worst of 30: 5.5 mV), with delays of
2.04, 2.63 and 1.65 ns at tt, ss_hot and ff_cold, inside the budgets. Its kickback into TRI rose
from 0.3 mV to 2.5 mV, and at slow ramps (Vset 0.06 V and below) that is more than the ramp moves
during the comparator's delay. The kick then pushes TRI back across SQ before SQ has switched, and
CLK gives a double edge at every top turnover: at ff_cold and Vset 0.06 V the oscillator read
3.29 MHz instead of 1.67 MHz (`signoff sim signoff/sentry_ramp.toml osc --corner ff_cold --at
vset=0.06`, schematic). A 5 kOhm resistor in series with INP left 2.20 MHz. A large input pair
with a cascode, whose kick stays under about 0.3 mV, is what remains to be tried.

Drawn, the comparator was twice as slow as its schematic: each internal node (X, Y, E, A to D)
carries 3 to 5 fF of wiring, about as much as its device load, and comp_delay read 4.80 ns rising
at ss_hot and 4.98 ns falling at ss_cold (extracted) against 4 ns. Zeroing each net's wiring in the
extracted netlist at ss_cold gave back 1.0 ns on X, 0.58 ns on Y, 0.33 ns on C and D, 0.24 ns on
A and B and 0.18 ns on E, and with no internal wiring at all the floor was 3.05 ns. So the
push-pull M5, M6 went to 4/0.35 in two fingers (16 uA into X, with the drain between the fingers
so that X's drain area does not grow), M7, M8 to 2 and 1.7 um in two fingers of the old widths,
which keeps X's balance over the corners, the second tail MT2 to 12 uA with M3, M4, MD3, MD4 at
1.5 um, and the diode loads MD1, MD2 to 0.42/0.35, which raises the first stage's gain at no extra
current. The layout reverses the output inverter and gate so that X no longer crosses Y nor Y
OUT. comp_delay is then 2.74 / 2.46 ns at tt and 3.98 ns at worst (ss_cold falling), extracted,
for 19 uA more (idd at tt 142.3 uA against 150 uA), with the kick at 0.1 mV/ns 0.150 mV on the
schematic at the crossings and the offset sigma 10.6 mV over 30 seeds at tt (extracted, a run
outside signoff of the comp_offset deck). Single runs on the extracted netlist at ss_cold that did
not help: longer diode loads (6.5 and 10.3 ns, the tail runs out of headroom), the push-pull at 1.5
or 3 times with unmatched fingers (X's balance broke on the model bins, 3 to 7 mV of offset), the
whole second stage at twice its current (4.93 ns), the first tail at 1.5 or 2 times (4.76 ns),
and other inverter sizes (4.76 to 5.18 ns).

## driver

The level buffers are unchanged in principle. An enable header of pfet_01v8 (64/0.25) sits over
each lvt output stage, and a pull-down holds each level low while EN is low, because a floating
level drifts up to VDD and turns on the quad of mult, which has no bias then. The compensation
resistor and capacitor (RGH, CZH and their copies) grew to 280 k and 1.8 pF after the crossings:
with slow devices and low passives the lines in opposition had only 56 deg. Once the driver was
drawn, the lines in phase had 50.3 deg at ss_cold (extracted). That loop is limited by the pole of
RG with the capacitance on GH, to which the drawn wiring adds 24 fF, and each 10 um segment of the
drawn RG adds its own ends, so it reads 9% above the schematic value. The output stage M2H, M2L went
from 16/0.5 to 6/0.5 (four fingers), which cuts GH's gate load, and RG to 210 um (21 segments),
which lowers the crossover and moves the GH pole up. RG cannot go much lower, since the lines in
opposition need RG squared times CZ: at 150 um they fell to 56.0 deg at ss_rclow_hot on the
schematic. The worst margin is then 66.0 deg extracted (ss_cold) and 63.2 deg on the schematic at
the crossings (ss_rclow_hot), from `signoff sim ... loops` at each corner. The loop in opposition
is slower for it, its crossover at ss_cold 1.34 MHz instead of 1.96 MHz. The CLK inverter
(6/0.25 and 3/0.15) is three times its first width, because CLK is also the multiplier's phase
input and its edge sets when the multiplier's routes swap.

## Layout

Every cell is drawn by a Magic Tcl script of its own (`layout/CELL.tcl`), and the top cell by
`layout/sentry_ramp.tcl`, which `make layout` runs in Magic after the cells. The devices come from
the kit's own generator, one cell per size with gate contacts at both ends, and every wire is
placed by the script. Metal1 stays at the devices, metal2 drops from each terminal to its track,
metal3 tracks run in the channels between the device rows and metal4 trunks join the tracks of one
net across channels. A drop never crosses another net on its own layer, so the wiring needs no
routing beyond the track assignment. The primitives that the scripts share (vias with their
landings, the generator's devices, drops, tracks, trunks, taps, rings and ports) are in
`layout/draw.tcl`. Guard rings and taps keep every device within the latch-up distance of a tap.
No cell uses metal5. `signoff/core.toml` runs DRC (KLayout and Magic), LVS and extraction on every
cell and the top, and `make layout-png` draws `doc/CELL_layout.png` from each GDS.

![mult](mult_layout.png)

The quad and the replica share one array of identical nfet_01v8_lvt units of 1.2/7.5. Each quad
device is two units, one in each row, mirrored about the array centre:

| Row | Units |
|---|---|
| dummies | D D D D D D D |
| 1 | D M1 M2 M3 M4 MR3 D |
| 2 | D M4 M3 M2 M1 MR4 D |
| dummies | D D D D D D D |

The dummies have gate, source and drain on VSS, so every active unit sees the same neighbours on
all four sides. Row 1 takes its gates up to the channel above it and row 2 to the channel between
the rows, so both X lines see five gates, and XP and XN sit at the two outer positions of the middle
channel. A p-tap runs along that channel. The followers MF1 and MF2 are placed below the array,
under the gaps between columns, and one p+ guard ring encloses the array and the followers.

The ten pmos source units (pfet_01v8 40/10, two fingers of 20 um each) form two rows,
B A R A B over A B R B A, with a dummy at each end, so A, B and the replica input R share one
centroid. N-taps run between the rows and under the cascode row. The cascode row is placed on the
cell's axis of symmetry, which is the centre of the quad array:

| Row | Devices, left to right |
|---|---|
| cascodes | MI0P, MO1A, MO1B, MI1P, DP, MRAN, MRAO, MCA, MP0C, MCB, MRBN, MRBO, DP, MI2P, MO2B, MO2A |
| nmos | MI0N, MO1C, MO1D, MI1N, DM, MR0N, MR0O, MN0C, MN0, MN1, MN1, MN0, MN1C, MR1N, MR1O, DM, MI2N, MO2D, MO2C |
| drain switches, inside the quad ring | DS, MDA14, MDA23, MDB14, MDB23, DS |

In each row the two switches on one phase are mirror images about the axis, with the same kind of
neighbour on both sides and a dummy at each end, so the A and B sides, A2 and B2, N0 and N1, Q14
and Q23, and the NB and OUT paths map onto each other. A2, B2, N0 and N1 join adjacent devices
only, and the NB and OUT trunks sit 6.5 um either side of the axis. The phase generator is split
in two mirrored halves, the S half on the left with the clock inverter outside it and the SN half
on the right, its pmos in the cascode row's n-well and its nmos at the ends of the nmos row. SNB
is a metal4 trunk on the axis with SB in metal2 under it, and S and SN are mirrored about the axis
on the lowest tracks of the channel above the nmos row, next to the gates they drive. No phase
net runs beside XP or XN. The follower and bias pmos sit beyond the generator in the cascode row,
MB6 and MB9 in an n-well of their own right of the quad ring, and the follower capacitors CF1 and
CF2 (22 x 22 um) on the left.

The schematic draws the devices as the layout has them: the quad at two fingers of 1.2 um
(W 2.4, nf 2), and the nmos mirror, its cascodes and the folded cascodes at two fingers. A 1.2 um
finger has about 6% less K than a 2.4 um device of the same length, so L went from 8 to 7.5 um,
which restores K (5.73 uA at Vset 0.3 V and tt) and lowers the X capacitance from 252 to 233 fF on
the schematic.

integ is a 2 x 2 array of cap_mim_m3_1 units with their top plates (TRI) joined by metal4 straps
and their bottom plates on one metal3 sheet (VSS). The extraction adds about 0.1 pF of plate fringe
to TRI, so the units went from 15 to 14.5 um to keep the ramp node at its 2.0 pF. Rz is the middle
of three res_high_po_2p85 bodies drawn by one generator call left of the array, with a dummy of the
same length on each side whose ends and body sit on VSS, so its edges see the same poly on both
sides. Its lower end is level with the strap across the row gap and joins it by one metal4 run,
and its upper end is the RAMP port on metal3. The generator's guard ring, tied to the bottom-plate
sheet, is the cell's only substrate tap. The body length is one variable of the script.

![integ](integ_layout.png)

comp (`layout/comp.tcl`) is one nmos row and one pmos row, each in its own tap ring, with six
routing heights between them, 32.4 x 21.0 um. The input pair M1, M2 is two single 4 um fingers,
so it cannot be interdigitated without changing nf in the schematic. The two devices sit side by
side on the cell's axis, mirrored with their drains inside, with a tied 4/0.25 lvt dummy at each
end of the row, and INP and INN leave the gates at mirrored points and run in metal4 to pads at
the same height on opposite sides. The diode loads MD1, MD2 sit directly above M1, M2 in the same
orientation, so any source and drain asymmetry is common to both, with a tied dummy at each end.
M3, M4 and MD3, MD4 are drawn the same way left of the input pair, so C and D drop straight down,
and the tails MT1, MT2 sit side by side under the pair. M5, M6 are mirrored with their drains
inside over their pull-downs M7, M8, with a dummy at each end. OUT crosses the cell above the pmos
row and no moving net runs beside X, Y or OUT, and INP and INN run in metal4 over the nmos source
drops, which do not move.

![comp](comp_layout.png)

driver (`layout/driver.tcl`, 174.9 x 209.7 um) is a 5 x 4 array of cap_mim_m3_1 units at a 34 um
pitch over a resistor band, an nmos row and a pmos row. The two level buffers are translated
copies of one arrangement, three cap pitches apart, each under its own capacitors, and their nets
use the same track heights, so both levels see the same neighbours, wiring and gradient. Within
each buffer the input pair M1A, M1B and the loads M3A, M3B are split into two equal units placed
A B B A with a tied dummy at each end. The resistors RF, RG and RS are series segments of 10 or
10.5 um with a dummy segment at each end of each group. XP and XN run on adjacent metal3 tracks of
the same span below the nmos row, with a VSS track on the outer side of each, and rise on two
metal4 trunks at the same distance either side of the switch axis to adjacent pads. The SQ
switches MSHP, MSLP and MSHN, MSLN sit 3 um either side of that axis in their rows, with the SQ
trunk on the axis, and the X switches are mirrored about it. The ten CXF units have their bottom
plates on XL, because the schematic names XH first and LVS takes the top plate first, so XL carries
about 143 fF more plate capacitance to VSS than XH, against 5.4 pF of CXH and CXL on each line.

![driver](driver_layout.png)

bias (`layout/bias.tcl`, 91.1 x 15.4 um) is a pmos row over an nmos row. M3, M4 and the three
outputs are one 2/8 lvt unit, ten in a row: dummy, MOM, MOC, MOD, M3, M4, MOD, MOC, MOM, dummy.
Each output has its two units mirrored about the middle, so a linear gradient cancels in every
output and each output's centroid falls between M3 and M4. M1 and the four fingers of M2 are the
same 4/4 unit, placed dummy, M2, M2, M1, M2, M2, dummy with the drains facing M1, so M1 sits on
M2's centroid and the ratio of the beta multiplier holds under a gradient. R1 is three 19 um
res_high_po_0p35 segments in series between two dummy segments on VSS, along the nmos row, so the
outer segments see the same poly as the middle one. Split into units, M2 and the outputs simulate
slightly differently from the schematic's multi-finger devices: the extracted cell gives 2%
more output current than the schematic at tt (one ngspice run with the outputs at 0.9 V).

![bias](bias_layout.png)

The top cell (`layout/sentry_ramp.tcl`) reads the five cells' GDS and places them: mult at the
origin, driver to its left across a channel of metal4 columns, integ 5 um above mult with its RAMP
end over mult's output, comp left of integ with INN level with RAMP, and bias, turned by 180
degrees so that its ports face the channel, above comp. The wiring between cells is metal5 rows
and metal4 columns. Metal5 may run over a cell, since no cell draws it, and metal4 only in the
channel and the free space above mult. Every port of a cell is a metal4 pad on its outline, and
the top lands a via4 on it. XP and XN are two straight rows of equal length from the driver's pads
to via pads beside mult's trunks, XP from the side of its trunk and XN from below the end of XP's.
SQ's column is next to the driver, so that its row beside XP is short. The columns are ordered SQ,
VDD, CLK, D, EN, VSS, IBD, IBM, IBC, so the supplies lie between the threshold, the logic and the
bias lines. RAMP is one metal5 run from mult's output up to integ's Rz end, with comp's INN beside
it. VSS reaches integ's bottom plate in metal3 below the cell, clear of its top plates. The eleven
ports are labelled in the order of `netlist/sentry_ramp.spice`, and the nets between cells carry
the netlist's names.

![sentry_ramp](sentry_ramp_layout.png)

### Extracted figures

From `signoff run signoff/core.toml` on commit 2709dcc (areas in `make check`, wiring from its pex
with -v); mult's nets are from its extraction on commit 2a2c754, which is unchanged:

| | bias | mult | integ | comp | driver | top |
|---|---|---|---|---|---|---|
| area | 1,400 um2 | 21,252 um2 | 1,556 um2 | 679 um2 | 36,682 um2 | 85,340 um2 |
| wiring capacitance | 220 fF | 2,065 fF | 94 fF | 120 fF | 2,817 fF | 5,554 fF |

The top's 5,554 fF hold every cell's own wiring and 238 fF of its own. `make wiring` gives each
net between cells (README), 178 fF in all against the 160 fF estimated before the top was drawn.
In the driver XP and XN carry 47.7 and 47.9 fF (`signoff extract`, summed over each net).

| Net of mult | Wiring capacitance |
|---|---|
| XP, XN | 33.5, 33.1 fF |
| YP, YN | 5.2, 5.2 fF |
| A, B (fold nodes) | 63.9, 64.3 fF |
| Q14, Q23 (quad drain pairs) | 24.3, 24.5 fF |
| A2, B2, N0, N1 (route switch nodes) | 10.2, 10.1, 9.2, 9.2 fF |
| NB (mirror gate) | 30.9 fF |
| OUT | 20.3 fF |
| RP (replica drain) | 43.3 fF |
| PIN (source gates) | 262 fF |
| FP, FN (follower drains) | 64.8, 71.0 fF |
| S, SN, SB, SNB, CK (phases) | 23.2, 22.9, 20.6, 22.0, 14.3 fF |

XP and XN differ by 0.4 fF, A and B by 0.4 fF, and the switch nodes by 0.1 fF. The larger source
units took the area from 14,593 to 21,252 um2 and the fold nodes from 45 to 64 fF. The fold
nodes carry a constant current now, so their capacitance no longer sets the reversal. The
extraction still slowed it, mostly through the phase nets: with the wiring taken off S, SN, SB,
SNB and CK in the extracted netlist, the charge-weighted reversal at ss_cold fell from 3.8 to
2.9 ns (mean of both edges), and with it taken off NB by 0.3 ns. The driver's CLK inverter was
widened three times for that reason (see the failures below).

## Failures met

| Block | What failed | Cause | Fix |
|---|---|---|---|
| mult | at ss_cold node B fell to 0.58 V and the B fold carried no current | the replica drains sat on the diode of the mirror input, 0.74 V, so the replica ran in triode and set too little pmos current | the replica drains moved to RP, the folded node of the mirror input, which sits where A and B sit |
| mult | follower MF1 in triode at ff_hot | FP was one nmos Vgs above ground while YS rose with the low lvt threshold | first a level shifter, later a narrow shunt in triode whose gate sits higher |
| mult | pmos sources in triode at tt, output current down 15% | a stronger cascode bias diode lifted VBC and the fold nodes | MB5 back to 0.42/2.6 |
| mult | quad device cut off at ss_cold, Vset 0.3 V, Y curvature -14% | the smallest quad overdrive is the lift - 0.3 V + Vov_f, and Vov_f is near zero at ss_cold | lift raised from 0.25 to 0.30 V as a trial; still short, so the lift stays at 0.25 V and ss_cold is open |
| mult | worst output offset 479 nA in 30 samples | pmos source units of 4/2 and nmos mirror of 4/2 carry the standing current with 1% mismatch | pmos units 4/4, nmos mirror 4/6: 245 nA worst |
| mult | the Y followers oscillated in the whole oscillator and the multiplier gave no current | the follower loop had three poles (FP, the level-shifted shunt gate and YS, about 1 pF of quad and follower source) and a loop gain near 1000 | the level shifter removed, the shunt narrowed into triode so its gm is low, MF1 halved in width, and 1 pF of MIM on FP as the dominant pole |
| mult | follower source MIF2 out of saturation at tt | a 1.0 um shunt needed its gate near VDD to sink the quad half current at 0.2 V of drain | shunts widened to 1.3 um |
| mult | linearity 7.9% at tt, and a constant 35 ns in every period (T = A / Vset + B) | the B half of the signal goes through the nmos mirror, whose 4/6 devices gave it a pole near 8 ns | mirror 8/2: B fell to 23 ns and the error to 4.5% |
| mult | worst output offset back to 259 nA with the faster mirror | the pmos sources carry 14 uA each, so their mismatch dominates | pmos units 8/8, same Vdsat as 4/4 with four times the area: 205 nA |
| mult | pmos sources or folded cascodes out of saturation at ss_hot, ss_cold or ff_cold for every VBC tried | a diode-connected bias for VBC does not follow the sum of two Vdsat over the corners, and 1.62 V leaves 0.52 V above TRI = 1.1 V | MB5 at 0.42/2 as the best compromise; a tracking cascode bias is open |
| driver | supply current with EN low of 2.2 uA at ff_hot | the bench averaged over 4 to 6 us while 24 pF of level capacitance was still being charged by leakage of the lvt output stages | the off current is taken over 35 to 40 us: 1.22 uA, still over 1 uA and open |
| driver | X levels 1.15 and 1.08 V at tt after a header pmos was put over the lvt output stage to cut its leakage | the header degenerates the output stage and the buffer lost its level | header removed; the leakage stays open |
| driver | restart after EN of 6 us at tt | X levels pulled to ground with EN low must be recharged through 24 pF | pull-downs removed, restart 1.6 us |
| mult | output current took 10 ns to reverse at ss_cold; TRI flat at 1.062 V | the B drain sum (18.3 uA) exceeded the source current (18.0 uA), because the quarter-size replica read 22% low at ss and the quad's largest device carried 60% of the total; node B collapsed to 0.62 V | sources set from a replica of the YSN sum, which always exceeds the larger drain sum, plus 2 uA |
| mult | Y curvature -16% at ss_cold, traced earlier to the lift | the shunt MS2 (1.3/1.5) had to sink 30 uA at 0.14 V of YSN, so FN rose until MIF2 left saturation and YSN stopped following YN; the quad itself kept its overdrive | MS2 widened to 3/1.5, curvature under 1.2% at every corner |
| mult | YSN follower loop gain below 1 at ss_cold and ss_hot (no margin printed by loops) | the same saturated MIF2 | the same fix; loops now prints a margin at every corner |
| mult | output offset 151 to 190 nA sigma with sources at three times the replica | the fold currents, and with them the mismatch of the sources and of the nmos mirror, grew with the ratio | the YSN replica needs only two to one |
| mult | no oscillation at four corners with pfet_01v8 32/8 sources | their gate PIN (22 pF) rose to VDD while the X lines overshot at power-up, and the 1 uA of MB8 took tens of us to pull it back | start-up pull-down MU1 to MU3 on PIN; sources at 20/5 |
| mult | reversal 6 ns at tt with 32/8 sources, 4 ns with 16/4 | the source drains load the fold nodes A and B, whose cascodes run at a few uA | 20/5 as the compromise between offset and speed |
| mult | nmos mirror 8/4 doubled the reversal time for 30% less offset | at a fixed current the mirror's offset and its speed both scale with its gm | W/L 0.5 at nearly the old area: 2.5/4 |
| mult | nmos mirror 2/4 in triode (-50 to -170 mV) | its 0.3 V of overdrive needs VBN higher than the weak diode MB7 set | VBN from half a source unit into MB7 0.42/6.5 |
| mult | folded cascode MCA at 15 mV at ff, 1.62 V, 125 C (a crossing) | MB5 at L = 2 does not follow the threshold of the 0.5 um cascode at ff and 125 C | MB5 0.6/1.2: every device over 53 mV at the five corners and the eight crossings |
| mult | follower MF1 at 4 mV of margin at ff_hot with 16/8 followers | a wider follower drops less Vgs, so YSP rose towards FP | followers kept at 8/8, the YSP shunt MS1 narrowed to 2/1.5 to lift FP |
| driver | the level buffers in opposition had 56.2 deg at ss transistors with low res and cap, and 59.7 deg at ff, 1.62 V, 125 C (crossings) | low MIM and poly values move the output pole and the RGH, CZH zero up while slow devices keep the inner poles low | RGH and RGL 280 k, CZH and CZL 1.8 pF: 64.5 deg or more at every corner and crossing |
| driver | off current 1.22 uA at ff_hot, and 5.4 uA at tt after a running oscillator was disabled | the lvt output stages leaked the levels up to VDD, which turned on the unbiased quad of mult; the old bench window was not settled | pfet_01v8 headers MEH, MEL over the output stages, pull-downs MDH, MDL on XH and XL; modes measures both cases |
| driver | phase margin 60.17 deg at ff_hot with a 16/0.25 header | the header's resistance degenerates the output stage | header 64/0.25 |
| comp | offset taken from the two delays failed in 4 of 30 samples | an offset over 3 ns times the slope switches SQ before the output does | comp_offset ramps INN through each SQ level |
| comp | kickback 3.1 to 3.8 mV with a 16/1 pair, 3.2 mV with 24/0.5 | the kick grows with the pair's width | 12/1 pair and a second gain stage |
| comp | dummy capacitors cancelled the kick (2.65 to 1.45 mV) but slowed the decision | 0.16 ns at tt for each 4 um of dummy | not used |
| comp | double CLK edge at every top turnover at Vset 0.06 V and below with the 3 mV resize (3.29 MHz read at ff_cold instead of 1.67 MHz) | its 2.5 mV of kickback exceeds the ramp travel during the delay, so TRI is pushed back across SQ before SQ switches | resize withdrawn; the earlier comparator (0.3 mV of kickback) stays |
| bias | pfet_01v8 0.42/20 had no model at ss | no bin for that length | devices at L = 8 |
| bias | start-up pull-up drew 1 uA at tt | an always-on long pmos | pull-up gated by vn, 0.14 uA after start-up |
| bias | copies differed by up to 5.6% in 30 samples | weak-inversion mirror W/L 1 at L = 4 | W/L 1/4 at L = 8: 3.0% |
| comp | offset split the two delays (2.07 and 1.19 ns at tt) | a systematic 1.1 mV offset moves one edge later and the other earlier by offset / slope | the pull-down of the push-pull node trimmed to 0.85 of its mirror |
| comp | EN-low current of 3 uA at ff_hot | short lvt pmos conduct at Vgs = 0 at 125 C | a pfet_01v8 header of L = 0.3 over the second stage |
| comp | cross-coupled loads made the first stage slower | more gain but more lag | diode loads only |
| layout | K of the drawn quad 6.4% low, and freq_min 2.15 MHz at ss_hot on the first extraction | a 1.2 um finger has less K than the 2.4 um device that the schematic had, and the extraction adds about 0.1 pF of MIM plate fringe to TRI | the schematic draws the quad as two fingers, L from 8 to 7.5 um; integ units from 15 to 14.5 um |
| layout | reversal 6.3 ns at ss_cold extracted (3.8 ns on the schematic) | every track ran to trunks at the far right of the cell, so A and B carried 76 and 80 fF of wiring | each trunk inside the span of its drops: A and B at 44 fF, 5.6 ns |
| layout | LVS found four pfet_01v8 more than the schematic | the middle strip of each two-finger pmos dummy floated, so the dummies were not shorted and were not dropped | every strip of a dummy tied to VDD |
| layout | LVS: FP and FN without their capacitors | the metal4 bar stopped short of the top plate of the mirrored MIM cell | bar extended onto the plate |
| layout | DRC LU.2 and LU.3 (latch-up) | diffusion more than 15 um from a tap inside the arrays | a p-tap between the quad rows, an n-tap between the pmos rows, a p-tap under the bias row |
| measure | linearity 17.8% at ff_hot on the extracted core | trapezoidal ringing on SQ crossed 0.9 V three times within 0.2 ns at one edge, and two extra periods were counted at Vset 0.26 V | SQ edges are counted with 75 mV of hysteresis about 0.9 V: 2.2% |
| mult | folded cascode MCA at 44 mV at ff, 1.62 V, 125 C (a crossing) after the quad went to L 7.5 | MCA's margin is VBC + Vt - OUT, and VBC sat low | MCA, MCB and MP0C 12/0.5 in two fingers, which gives the sources 25 mV, and MB5 0.68/1.2, which moves part of it to MCA: 56 mV or more everywhere |
| model | model 1.7% slow at tt, Vset 0.3 V, against a transistor run measured from 2 us after a supply ramp | the X level buffers take about 4 us to settle after a ramp, and the transistor period was still growing from 218 to 226 ns | both runs start from the operating point with TRI at 0.85 V: 0.4% (`signoff sim` of the model bench at tt) |
| model | model 2.8% fast at tt, Vset 0.06 V | SQ followed the lag state continuously, so the comparator's positive feedback through SQ switched it a few millivolts early | SQ and the X pair switch as the state passes a logic threshold: 0.5% |
| model | model triangle 0.3095 V against 0.3173 V on the transistors at tt, Vset 0.3 V | one lag from the crossing starts to reverse the current at once, while the transistors hold it for the comparator and driver delay | two lags, the comparator and driver, then the multiplier's reversal: 0.3180 V |
| model | the loop delay at Vset 0.06 V read 5.9 ns, its falling half 5.0 ns | kickback pushed SQ back across the forced TRI within 2 ns of the rising crossing, and that recrossing was taken as the falling one | the falling crossing is the first one more than 100 ns after the rising one: 6.7 ns |
| mult_step | after the route swap went in, the output current alternated between 9.9 and -3.3 uA from one time step to the next, and the reversal read 0.07 ns at ss_hot | trapezoidal integration rings on the current of the held output after each switching spike | the bench integrates with gear |
| measure | the 10 to 90% reversal read 0.2 to 0.4 ns while the mirror's half of the step took about 10 ns | a switching spike crossed the 90% level before the current settled, and the first crossing was taken | the 90% point is the last crossing, and the charge-weighted delay is printed beside it |
| mult | nmos cascode MN1C at 36 mV at ss_hot with TRI at 0.70 V after the source units grew to 40/10 | MB6 and MB9, the half units that set VBN and VBC, kept their old size, so they carried an eighth of a unit | MB6 and MB9 at 20/10, half the new unit: 68 mV |
| mult | start-up at ss_hot, Vset 0.02 V, 30 seeds: three gave too few periods and two took 32.7 and 36.0 us, with the sources at 20/5 (schematic) | e of about -100 nA in those seeds against 0.23 uA of product current; the sources are the part of e that area can lower without slowing the step | sources 40/10: three seeds over 30 us at most 32.2 us on the final schematic, none stalled |
| mult | tri_pp 0.3284 V at ss_cold with route switches of 12/0.35 and 8/0.15 | more capacitance on A2, B2, N0 and N1, which jump between the NB and OUT levels at each edge | route switches 8/0.35 and 4/0.15: 0.3254 V (schematic) |
| mult | output current spikes of about 85 uA at each edge, TRI 3 to 13 mV above its ramp at the top turnover, and 20 to 30 fC taken at the top edge against a few fC at the bottom (review of the change, schematic) | SN led S by one inverter, so at one edge the pmos route switches tied OUT to NB while every nmos switch was off, and at the other the reverse | non-overlapping phases from two cross-coupled NOR gates: 7.4 to 13.7 fC, the same at both edges |
| mult | 0.64 uA with EN low at ff_hot (review of the change) | with CK held low the phase inverter's pmos (4/0.15) sat off with the supply across it | the output inverters' pmos at 0.25 um: in modes at ff_hot 0.04 uA before the oscillator first runs and 0.27 uA after a running oscillator is disabled (schematic) |
| mult | linearity 6.22% at ss_cold and tri_pp 0.3305 V with mult extracted, against 5.57% and 0.3274 V on the schematic; the charge-weighted reversal at ss_cold grew from 3.1 to 4.4 ns | the phase nets' wiring (about 20 fF on each of S, SN, SB and SNB, 14 fF on CK) slowed the phase path: taking the wiring off the phase nets of the extracted netlist gave back 0.9 ns, and off NB 0.3 ns | the driver's CLK inverter three times wider (6/0.25 and 3/0.15): 5.95% and 0.3284 V extracted; phase gates twice as wide gave 0.5 ns more in the same test and stay undrawn |
| model | model bench stopped at Vset 0.06 V: the current reverses before SQ switches | the route switches take 10 to 35 fC from TRI at each edge, which at a small product current reads as a reversal ahead of the comparator | the reversal is the difference of forced runs at the bench Vset and at zero, and the model takes the charge as c_sw (TRI - v_sw) at each edge |
| model | the model sat at VREFL and never oscillated once the switch charge was added | trapezoidal integration rang on d logic/dt, and its magnitude rectified the ringing into a current | model runs integrate with gear |
| oscillator | on the schematic at ff_cold and Vset 0.3 V, a double CLK edge in some periods (two half periods of 60 and 61 ns among periods of 121 ns), so osc read 10.93 MHz and the linearity fit 22.2% (`make schematic-figures` on commit 2a2c754); the extracted core does not show it at any corner | the comparator's output D returns high for about 0.3 ns while SQ is half way down and 0.22 V below TRI; it appeared with the driver's CLK inverter at three times its width, and the coupling that flips D was not isolated | closed: with Rz, `make schematic-figures` on commit c03f4d8 read 8.62 MHz and a linearity of 2.06% at ff_cold, and the review of Rz traced the double edge to trapezoidal ringing on SQ's edges (the benches row below), which gear removes |
| integ | Rz first 8.1 um long, a lead of 2.07 ns against 2.24 ns of crossing-to-peak delay at tt | the delay was first read at the first sample past the crossing, 0.25 ns short of the interpolated crossing that `measure::peak_delays` takes | 9.0 um: 2.27 ns at tt (integ_lead) |
| comp bench | the kick on RAMP read 0.5 to 0.8 mV against the 0.3 mV limit | the window ran 15 ns past the crossing and took in SQ's own 0.3 V step, which couples through the input pair; the decision itself moves RAMP by under 0.15 mV | the kick is taken from the crossing until SQ switches; SQ's coupling is printed apart as sq_step_mv |
| comp bench | at 0.1 mV/ns and cap high the bench found no falling crossing, and where the offset moved an output edge more than 5 ns ahead of its crossing, no edge | a stop time and an edge search fitted to the nominal 2 pF node and to fast ramps | the stop runs 1.5 times the nominal travel, SQ switches a fifth of the approach after the nominal crossing, and the output edges are searched from SQ's step |
| model | model_agreement 2.82% at ss_cold with c_ramp from the node's admittance at 100 MHz | part of RAMP's capacitance, about 30 fF behind mult's route switches, drops out above a few MHz, so the model's ramp node was too small and it ran fast | the split at 1 MHz, where c_ramp is flat from 10 kHz to 4 MHz: 1.15% |
| benches | at ff_cold and Vset 0.3 V, one period in 42 gave two CLK edges (extracted, and on the schematic), with SQ 37 to 49 mV the wrong way at that edge and at most 2 mV in every other period | trapezoidal integration rang on SQ's switching edges; with gear the same decks give one edge a period and SQ's excursion stays within 2.2 mV (review of the change, and one run at ff_cold) | the oscillator benches (through the harness) and the model bench's transistor runs integrate with gear; clk_edges covers Vset 0.3 V as well. The double edge on the schematic at ff_cold, open since the CLK inverter was widened, was most likely the same artifact |
| jitter | Rz's noise counted twice in the jitter estimate of commit c03f4d8 | res_high_po was checked for noise with the kit's other model file, which builds it from voltage-dependent resistors that ngspice keeps silent; the models that the benches load make its 4kTR | the bench keeps the device's own noise and prints the 4kTR share apart |
| measure | the planted XN fault on VCM gave no frequency at all | the CLK edge count, new in osc, failed on a stalled loop and took the whole post down with it | the figures of whole periods are left out with a message, so only their own rows fail for want of a value |
| layout | driver: the header ME's gate shorted to its sources (ENB on VDD) | `device` placed every multi-finger device under 0.26 um at a 0.48 um pitch, and the generator draws 0.25 um fingers at 0.54 um, so the gate loop landed on the source strips | the pitch is the larger of 0.48 um and L + 0.29 um |
| layout | driver, bias, comp: metal1 spacing between the via pads of a 0.42/0.15 device | its two strips are 0.44 um apart, too close for two full via1 pads | `slim` lands such a drop on a pad of the via's width; bias takes its source out sideways |
| layout | driver: MIM spacing rules (capm.11, capm.2b) | a track of the resistor channel ran within 1.2 um of a bottom plate | the array moved up 1 um |
| layout | bias: the VSS and EN pads missed the outline | the p-tap ring's implant reaches 0.125 um past the ring and sets the outline | pads aligned with that edge |
| layout | comp: a double output edge, a tt offset of 176 mV read by the bench | OUT ran beside D for 15 um (1.6 fF), and its fall kicked D down by 0.12 V | OUT crosses the cell above the pmos row, and C and D are apart |
| layout | comp: kick on RAMP up to 0.317 mV at 5 of 13 crossings, extracted | INN's track crossed the drops of X, Y and OUT | INP and INN in metal4 over the nmos source drops: 0.252 mV at worst |
| layout | top: every net between cells open in the first LVS of the top | via4 was painted at its 0.8 um cut, and Magic places the cut 0.19 um inside the drawn contact, so no cut was written | via4 drawn as its 1.2 um landing |
| layout | top: metal3 area at the supply stacks | the stacked via2 and via3 landings are 0.12 and 0.16 um2 | a 0.6 um metal3 landing in the stack |
| layout | top: integ's capacitors over mult's, once Rz grew | integ was placed by a fixed RAMP height | integ is placed 5 um above mult's outline, and RAMP's height follows |
| driver | stability 50.3 deg at ss_cold and under 60 deg at four of the five corners once the driver was drawn (lines in phase) | the pole of RG with GH's capacitance: the drawn wiring adds 24 fF to GH, and the drawn RG reads 9% high | M2H, M2L 6/0.5 and RG 210 um: 66.0 deg or more extracted; CZ's bottom plate moved to ZH gave nothing, a larger CZ does not fit the array's pitch, and M2 12/0.35 lost its gain at ff_hot |
| comp | comp_delay 4.80 ns rising at ss_hot and 4.98 ns falling at ss_cold once drawn (limit 4 ns) | 3 to 5 fF of wiring on every internal node, about its device load; X alone cost 1.0 ns | push-pull at 16 uA in two-finger devices, MT2 12 uA, diode loads 0.42/0.35, output stage relaid: 3.98 ns at worst |
| integ | extracted triangle 0.3299 V at ss_cold and linearity 6.24% with every block drawn | the drawn comparator and driver lengthened the crossing-to-peak delay by 1.7 to 2.5 ns, which the 9 um Rz no longer cancelled | Rz 14 um; 18 um gave 0.3063 to 0.3130 V but left the schematic at 0.275 V where fast devices meet high passives (tri_pp_rc) |

## Unmet rows and their attempts

Each row below stays in `signoff/pending` with its best figure. Extracted figures are from `make
check` on commit 2a2c754, and schematic ones from `signoff sim signoff/sentry_ramp.toml BENCH
--schematic` unless another run is named.

mult_reversal (limit 1.4 ns). The limit is what the ff_cold budgets of the plan leave for a
linear reversal. With mult extracted the 10 to 90% time is 5.9 to 10.9 ns, and the
charge-weighted delay, which is what the loop sees, 2.9 to 4.6 ns. Half of every step now
reverses at the route switches, but the other half still follows the nmos mirror, whose input
changes by the product current at each edge (see Step response). The attempts before the
constant folds are kept in the table; those of this topology follow it.

| Attempt | Change | tt / ss_cold / ss_hot / ff_cold |
|---|---|---|
| 1 | no fold starvation, nmos mirror 2/4 | 4.0 / 5.8 / 7.8 / 6.0 ns |
| 2 | smaller cascodes (MCA, MCB 4/0.35, MN0C, MN1C 4/0.5) | 4.8 / 6.0 / 8.2 / 6.7 ns, no gain |
| 3 | nmos mirror 6/1.5 | 3.5 / 7.2 / 5.9 / 5.4 ns, for 35% more offset |
| 4 | constant folds and mirror exchange, mirror 1.25/2 (schematic, first-crossing measure then misled by the spikes) | mirror part settled with about 2.5 ns at ss_hot, for e of 97 nA sigma at tt |
| 5 | non-overlapping phases (schematic) | 6.1 / 5.3 / 7.9 / 4.6 ns, charge-weighted 3.0 / 3.1 / 3.8 / 2.4 ns |
| 6 | driver CLK inverter three times wider (extracted) | 8.1 / 7.3 / 10.9 / 5.9 ns, charge-weighted 3.7 / 4.2 / 4.6 / 2.9 ns |

mult_ios (budget 70 nA, worst of 30). 113 nA worst with mult extracted, 63 nA sigma. The
constant folds and the mirror exchange moved the sources and the mirror out of it, so it is now
the quad alone, 62 nA sigma by the sensitivity run of the landed design. The quad's area is held
by the 300 fF of mult_cx, which puts 70 nA worst of 30 out of reach of this topology. Earlier
attempts were the 3:1 source ratio (151 to 190 nA sigma), pfet_01v8 32/8 sources (90 nA, but the
oscillator did not start and the reversal slowed to 6 ns) and 20/5 sources with the 2.5/4 mirror
(106 nA). The duty row, which the offset serves, is met with 49.01 to 52.46% (sigma 0.84%).

mult_yos (budget 3 mV, worst of 30). 7.0 mV worst with mult extracted, 3.4 mV sigma. With the
folds constant, the mismatch of the pmos sources and of the nmos mirror changes sign with X, and
that is a Y offset at the output: e read through the slope of the odd current. Before this
change it was 5.1 mV worst (extracted, commit 8babb03), from the quad (1.3 mV sigma) and the
followers (1 mV).

mult_e (limit 80 nA, worst of 30 at ss_hot). 96 nA with mult extracted, 44 nA sigma, and 68 nA
on the schematic. It comes from the pmos sources, the nmos mirror and the Y offset.

| Attempt | Change | e sigma at ss_hot, schematic |
|---|---|---|
| 1 | sources 20/5, mirror 2.5/4 | 46.6 nA |
| 2 | sources 40/10 (built) | 39.8 nA, extracted 44 nA sigma and 96 nA worst |
| 3 | sources 40/10, mirror 3.5/5.6 | 33.6 nA, not kept: the mirror carries half of every step and grows slower with its area |

driver_sq_settle (budget 3 ns, SQ within 1 mV of its level after each switch, 20 fF on SQ). With
the driver drawn it reads 4.18 ns at tt and 3.81 to 5.48 ns over the corners (`make check` on
commit 2709dcc), against 2.3 ns at ss_cold on the schematic. Each switch of SQ kicks VREFH and
VREFL by up to 70 mV through the SQ switches, and they recover through the bench's 5 kOhm sources
with a time constant of about 0.7 ns, while the drawn driver puts 37 fF of wiring on SQ and about
39 fF on each reference. The oscillator's rows, which see SQ through the same sources, are met.

| Attempt | Change | ss_cold, extracted |
|---|---|---|
| 1 | IB's track moved away from SQ's in the channel below the nmos row (9.8 fF of coupling) | 5.48 ns, unchanged |
| 2 | level buffers recompensated, M2H, M2L 6/0.5 and RG 210 um (for stability) | 5.48 ns, unchanged |

Shorter SQ and reference tracks in the driver, or a local decoupling of VREFH and VREFL, are what
remains to be tried.

Stretch rows. tri_pp_stretch (0.288 to 0.312 V) is met at four corners and missed at ss_cold
(0.3136 V) with every block drawn and Rz at 14 um (signoff run of commit 2709dcc). The jitter
estimate (`jitter`, from .noise) is 0.16 to 0.24% (ff_hot) against 0.1%.

Rows met by this change. tri_pp at ss_cold was 0.3307 V (extracted, commit 8babb03) and is now
0.3284 V against 0.33 V. Its earlier attempts were a YSN replica against fold starvation (0.3328
V), a stronger nmos mirror (0.3317 to 0.3323 V), a shorter driver decision path (0.3314 V), a
comparator resized for 3 mV that was withdrawn for its kickback (0.3286 V), and the drawn core with
12/0.5 folded cascodes (0.3307 V). duty over 30 samples was 46.31 to 55.43% (extracted, commit
8babb03) and is now 49.01 to 52.46%, sigma 0.84%, inside the 46.5 to 53.5% aimed for. By the
sensitivity run the quad's 62 nA sigma gives a duty sigma of 1.1% at Vset 0.15 V.

## Start-up over mismatch

Vset = 0.02 V is where the offsets of mult weigh most against the product current, about
0.23 uA at ss_hot. The slow half of a period runs on P + e - |Ioo|, where P is the product
current, e the offset that changes sign with X and Ioo the one that keeps it. Over 30 fixed seeds
at tt (row startup_mismatch, `make check` on commit 2a2c754, mult and integ extracted) the
oscillator starts within 6.4 to 19.3 us. At ss_hot, `make startup-ss-hot` on the same commit gave
25 seeds within 10.9 to 29.7 us, seed 21 at 31.0 us, and three rising edges or fewer within the
48 us of the bench in seeds 12, 15, 18 and 27. Before the constant folds the same run (commit
8babb03) had six seeds over 30 us and three at one period or less. On the final schematic it was
27 seeds within 30 us, two over (31.2 and 32.8 us) and one slow (sample 4, whose rising half ran
on 77 nA, for an e of about -94 nA). With Rz and with gear integration (`make startup-ss-hot` on
commit eb60863, whose circuits and benches are those of 31e55e1) 24 seeds start within 11.6 to
28.2 us, seeds 15, 16 and 21 take 31.1, 32.3 and 35.1 us, and seeds 12, 18 and 27 give three
rising edges or fewer within 48 us. At tt the 30 seeds start within 6.7 to 19.4 us (`make check`
on commit 31e55e1). It stays recorded, and out of CI, until every seed starts.

## Time steps

The long benches step at 0.5 ns (osc, linearity, supply), 2 ns (modes) and 3 ns (startup), which
keeps CI within 30 minutes on 8 cores. Against the 0.2 ns used before, 0.5 ns moved the frequency
at tt and Vset 0.3 V by +0.2% and the triangle by -0.2 mV (extracted core). Against 2 ns, 3 ns
moved the start-up at ss_hot and Vset 0.02 V by -0.1 us; at Vset 0.3 V the start-up moves by whole
periods, and at ss_hot it went from 2.15 to 1.76 us. Against 1 ns, 2 ns moved the restart times of
modes at tt by under 0.01 us, but restart_vset at ss_hot went from 17.7 to 19.8 us, since a start
from a few nA of net current is slow and sensitive. These pairs are from the `.ci/run` of commits
8babb03 and b3e7f85 and from single runs at tt. mult_step keeps 0.05 ns, as it measures ns.

The model bench steps its free-running runs at 0.5 ns and its forced delay runs at 0.05 ns at
most. A corner takes 1.5 to 2.5 minutes, and the five run in parallel with the other benches.
The `.ci/run` of commit 842d6e0 took 1345 s in all, and that of f6b6a75, before the model, 1436 s.
The model bench now adds a forced run at Vset = 0 beside each of its three forced runs. The
`.ci/run` of commit 0887386 in a fresh clone, with an empty HOME, took 863 s on 8 cores and gave
figures equal to those of `make check` on commit 2a2c754. With Rz, gear integration in the oscillator benches, the four
crossings at -40 and 125 C, the oscillator at six crossings, the kick at the slowest ramp and
clk_edges at Vset 0.02 V, the `.ci/run` of commit 7c8cde7 in a fresh clone, with an empty HOME,
took 990 s on 8 cores and gave values equal to those of `make check` on commit 31e55e1.
With every block drawn, the oscillator benches on the flat extraction of the top and the block
rows of comp, driver and bias in `signoff/core.toml`, the four configurations run at once, each
free to use every core, so that the long tail of one overlaps the others. The `.ci/run` of commit
ddf9bea in a fresh clone, with an empty HOME, took 1543 s on 8 cores (sentry_ramp's spec 1496 s,
core's 744 s, the crossings' 574 s, in parallel) and gave values equal to those of the runs on
commit 2709dcc that the README and the datasheet quote.

## Crossings

Each block's shortest bench also runs at the crossings of the ranges, which the locked corners do
not pair: fast devices at 1.62 V, slow devices at 1.98 V, tt at both temperatures, and passives
against the transistors (slow devices with low res and cap, fast with high) at 27 C and at both
temperature ends, where the whole oscillator's triangle is run as well. They form
`signoff/crossings.toml`, which CI runs too, and `make crossings` writes the table below. The first
pass missed two rows, both mended since (see the failures above): the folded cascode MCA of mult at
15 mV at ff, 1.62 V, 125 C, and the driver's level buffers in opposition at 56.2 and 59.7 deg.
After the quad went to L 7.5, MCA fell to 44 mV at that crossing again, which the wider folded
cascodes mended. With the route switches in series after the folded cascodes, MCB keeps 50.0 mV
there, the least margin of the cell at any corner or crossing, and 52.0 mV with route switches
half as wide again.

<!-- crossings begin -->
From the schematic, made by `make crossings` with no mismatch. Missed values are in bold.

| Row | Figure | Limit | ff_1v62_cold | ff_1v62_hot | ss_1v98_cold | ss_1v98_hot | tt_cold | tt_hot | ss_rclow | ff_rchigh | ff_rchigh_cold | ff_rchigh_hot | ss_rclow_cold | ss_rclow_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| integ_cap | `integ_cap.c_pf` | printed | 1.51 | 1.51 | 1.95 | 1.95 | 1.72 | 1.72 | 1.51 | 1.95 | 1.95 | 1.95 | 1.51 | 1.51 |
| integ_lead | `integ_cap.lead_ns` | printed | 2.38 | 2.59 | 3.98 | 4.32 | 3.13 | 3.40 | 2.43 | 4.12 | 4.01 | 4.35 | 2.36 | 2.57 |
| mult_headroom | `mult_headroom.margin_min_mv` | 50 mV min | 64.8 | 50.0 | 80.9 | 59.2 | 76.3 | 87.1 | 74.7 | 64.1 | 69.4 | 63.6 | 60.0 | 64.8 |
| mult_cx | `mult_dc.cx_ff` | 300 fF max | 240 | 226 | 239 | 225 | 239 | 226 | 234 | 233 | 239 | 225 | 240 | 226 |
| comp_delay_rise | `comp_delay.delay_rise_ns` | 4 ns max | 1.09 | 1.35 | 1.96 | 3.23 | 1.36 | 1.85 | 1.96 | 1.35 | 1.16 | 1.71 | 2.20 | 2.29 |
| comp_delay_fall | `comp_delay.delay_fall_ns` | 4 ns max | 1.50 | 1.47 | 0.900 | 0.185 | 1.41 | 1.21 | 1.83 | 1.06 | 1.04 | 0.955 | 2.23 | 1.54 |
| comp_kick, slope_mv_ns=0.1 | `comp_delay.kick_mv` | 0.3 mV max | 0.146 | 0.142 | 0.0388 | 0.0375 | 0.0841 | 0.0816 | 0.143 | 0.0389 | 0.0395 | 0.0377 | 0.149 | 0.142 |
| driver_sq_settle | `driver_settle.sq_settle_ns` | 3 ns max | 1.87 | 1.89 | 1.54 | 1.73 | 1.73 | 1.81 | 2.17 | 1.59 | 1.54 | 1.64 | 2.29 | 2.16 |
| stability | `loops.pm_min_deg` | 60 deg min | 70.0 | 65.8 | 74.5 | 71.8 | 72.3 | 69.1 | 66.2 | 75.1 | 74.7 | 73.6 | 69.2 | 63.2 |
| bias_start, tramp_us=1 | `bias_start.t_start_us` | 10 us max | 0.622 | 0.482 | 0.543 | 0.510 | 0.578 | 0.486 | 0.537 | 0.592 | 0.601 | 0.533 | 0.571 | 0.456 |
| bias_start, tramp_us=100 | `bias_start.t_start_us` | 10 us max | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tri_pp_rc, vset=0.3 | `osc.tri_pp_v` | 0.27 to 0.33 V | not run | not run | not run | not run | not run | not run | 0.304 | 0.289 | 0.283 | 0.294 | 0.304 | 0.305 |
| peak_delay_top, vset=0.3 | `osc.peak_top_ns` | printed | not run | not run | not run | not run | not run | not run | 2.71 | 1.50 | 1.60 | 1.15 | 2.91 | 2.58 |
| peak_delay_bottom, vset=0.3 | `osc.peak_bottom_ns` | printed | not run | not run | not run | not run | not run | not run | 2.06 | 1.74 | 1.67 | 2.06 | 2.25 | 1.99 |
<!-- crossings end -->
