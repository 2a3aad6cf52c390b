# Design notes

These notes keep the reasons behind the sizes and every design failure met so far, with its cause
and fix. Figures are from the schematic (`signoff sim`), at the corner named.

## mult

The quad (M1 to M4, nfet_01v8_lvt 2.4/8) has XP and XN on its gates and the two Y levels on its
sources. The output is the difference of the two drain sums, IB - IA = 2 K (XP - XN)(YP - YN), with
K of one device (about 32 uA/V2). Each drain sum is fed by four pfet_01v8 source units and folded
through a pmos cascode (MCA, MCB). The A side folds straight into OUT. The B side folds into a
wide-swing nmos mirror (MN0, MN1) whose output sinks from OUT, so OUT = (I_P - IA) - (I_P - IB).

The source current I_P must exceed the larger drain sum in both X states at every corner, or that
side of the fold starves and its node must slew by several hundred mV at the next X edge. The
replica (MR3, MR4, half-size copies of M3 and M4) carries half the current of the YSN node, which
is I3 + I4. While Vset is positive this sum exceeds either drain sum by 2 K (YSP - YSN)(2 Vov0 -
(XP - XN)), with Vov0 the quad's mean overdrive, and it is the same in both X states, so the pmos
mirror input never steps. Four source units against two in the mirror input give
I_P = I3 + I4 + 2 uA. The 2 uA comes from MB8 and keeps the folds alive near Vset = 0. The sources
are pfet_01v8, whose threshold mismatch is about half that of pfet_01v8_lvt; they run at W/L 4 so
that their Vdsat stays near 0.2 V at ss_cold, where 1.62 V leaves only 0.52 V above TRI = 1.1 V
for a source and a cascode. Their gate PIN carries about 8 pF, so MU1 to MU3 pull it down while
the replica drain RP is still low after power-up, and let go once RP passes about 0.6 V.

The nmos mirror carries the B half of every X step, so its speed and its offset trade against each
other. At a fixed current and area both scale with its gm. A W/L of 0.5 (2/4) runs it near 0.3 V
of overdrive, which halves its offset against the earlier 8/2 at about the same speed.

The Y sources are flipped voltage followers. MF1 and MF2 are the same device and length as the
quad, with their bodies on VSS like the quad's. The follower sets YS + Vt(YS) = Y - Vov_f, and the
quad conducts with X - YS - Vt(YS), so the body effect of the quad cancels against the follower's
and the product stays linear in Y without deep n-wells. The shunts MS1 and MS2 run in triode on
purpose, so the headroom row leaves them out. They are 3/1.5: at ss_cold and Vset = 0.3 V, MS2 must
sink about 30 uA at 0.14 V of YSN, and the earlier 1.3/1.5 pulled FN up until MIF2 left saturation,
which compressed Y by 16%.

X reaches the gates lifted by 0.25 V (XH about 1.30 V, XL about 1.00 V at tt). The quad's smallest
overdrive is then the lift - 0.3 V + Vov_f, and its largest the lift + 0.3 V + Vov_f.

### Headroom

Vds - Vdsat in mV, worst over both X states and TRI at 0.70 and 1.10 V, Vset = 0.3 V, from
`signoff sim signoff/sentry_ramp.toml mult_dc --corner C --samples 0` (schematic, the netlist of
commit d9018f5). Every device keeps the 50 mV of the row mult_headroom at every corner, and at the
eight crossings (see below).

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quad M1 to M4 | 745 | 666 | 501 | 960 | 803 |
| replica MR3, MR4 | 667 | 597 | 419 | 883 | 715 |
| followers MF1, MF2 | 222 | 346 | 139 | 282 | 73 |
| follower sources MIF1, MIF2 | 576 | 326 | 403 | 751 | 815 |
| pmos sources MPA1 to MPB4 | 80 | 57 | 82 | 83 | 103 |
| mirror input MP0A, MP0B | 230 | 206 | 228 | 234 | 248 |
| mirror cascode MP0C | 758 | 922 | 578 | 874 | 536 |
| folded cascodes MCA, MCB | 283 | 153 | 80 | 468 | 402 |
| nmos mirror MN0, MN1 | 111 | 161 | 133 | 94 | 67 |
| nmos cascodes MN0C, MN1C | 144 | 143 | 81 | 190 | 128 |
| bias and start-up MB1 to MB10 | 402 | 161 | 250 | 507 | 173 |
| least (row mult_headroom) | 80 | 57 | 80 | 83 | 67 |

The shunts MS1 and MS2 are left out because they regulate in triode by design. The cascode gates
follow the fold currents: VBC is the diode MB5 of the cascode's own type, fed by half a source unit
(MB9) through MB10 and MB4, and VBN is the diode MB7 fed by another half unit (MB6). A fixed 2 uA
bias could not hold both the source and the cascode margins, because the ss corners leave only
0.52 V above TRI = 1.1 V and the Vdsat of the sources grows with the fold current.

Output current at Vset = 0.3 V is 5.7 uA at tt, 8.3 uA at ss_cold, 3.4 uA at ss_hot, 9.0 uA at
ff_cold and 3.7 uA at ff_hot. The Y curvature, I(0.3 V) / 2 I(0.15 V) - 1, lies within 1% at every
corner (it was -16% at ss_cold). Each X input loads its line with 243 to 259 fF. The supply current
of mult alone, with its 2 uA bias, is 66 uA at tt, over the 45 uA of the plan's budget; the whole
oscillator draws 123.5 uA against the 150 uA limit (see the README).

### Offsets

The kit models mismatch as a threshold shift of A / sqrt(W L) per device. A sensitivity run (a 0 V
source in each gate and `.sens` of the output current, both X states averaged, Vset = 0.15 V, tt)
splits the output offset current as follows. The figures are sigmas.

| Devices | Before | Now |
|---|---|---|
| quad M1 to M4 | 61 nA | 61 nA |
| pmos sources, 10 (before) or 8 units | 73 nA | 67 nA |
| nmos mirror MN0, MN1 | 79 nA | 53 nA |
| whole | 124 nA | 106 nA |

The quad sets a floor. Its area is bound by the 300 fF of the row mult_cx, and square-law operation
over XP - XN = YP - YN = 0.3 V needs a mean overdrive near 0.35 V, so its offset is about 1% of the
product current. The folds add the mismatch of currents that are two to three times the product
current, because I_P must exceed the larger drain sum. The Y offset is now 1.7 mV sigma (it was
3.75 mV), after the follower sources MIF1 and MIF2 moved from pfet_01v8_lvt 4/2 to pfet_01v8 8/8.

### Step response

`benches/mult_step.sp` switches X through the driver itself (D from a 1 kOhm source with 0.2 ns
edges, the references through 5 kOhm) with OUT held at 0.9 V, and prints the 10 to 90% time of the
output current's reversal (schematic; before from `signoff sim signoff/sentry_ramp.toml mult_step
--corner C` on the landed netlist, now from the `.ci/run` of commit d9018f5):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before | 4.3 ns | 11.5 ns | 8.1 ns | 4.0 ns | |
| now | 4.7 ns | 3.9 ns | 6.9 ns | 3.2 ns | 6.2 ns |

At ss_cold the old design starved the B fold (IB 18.3 uA against I_P of 18.0 uA), so node B sat at
0.62 V and had to slew back by 0.65 V after every edge. That was the 10 ns plateau of TRI at
1.062 V. What remains is the nmos mirror and the fold nodes A and B, whose speed is set by the fold
currents and the drain capacitance of the source units, so it trades against the offset above.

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

## driver

The level buffers are unchanged in principle. An enable header of pfet_01v8 (64/0.25) sits over
each lvt output stage, and a pull-down holds each level low while EN is low, because a floating
level drifts up to VDD and turns on the quad of mult, which has no bias then. The compensation
resistor and capacitor (RGH, CZH and their copies) grew to 280 k and 1.8 pF after the crossings:
with slow devices and low passives the lines in opposition had only 56 deg.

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

## Unmet rows and their attempts

Each row below stays in `signoff/pending` with its best figure. Figures are from the schematic, by
`signoff sim signoff/sentry_ramp.toml BENCH --corner C` unless a whole run is named.

tri_pp at ss_cold, Vset 0.3 V (limit 0.33 V). The ss_cold ramp is the steepest of the corners
(5.4 MHz, 3 mV/ns), because k follows the mobility and is 2.3 times its ss_hot value at -40 C. About
3.4 ns pass from the crossing to the SQ edge and 5 ns more until the output current has reversed,
which leaves about 16 mV of overshoot a peak.

| Attempt | Change | ss_cold tri_pp |
|---|---|---|
| landed design | | 0.331 V |
| 1 | no fold starvation (YSN replica), shunt 3/1.5, tracking cascode biases | 0.3328 V (whole run before the driver change) |
| 2 | 1.5 uA on the mirror input, or the nmos mirror at 2.5/3 | 0.3317 to 0.3323 V, for 5 to 10% more offset |
| 3 | D straight into the driver's nand, two inverters fewer | 0.3314 V (`.ci/run` of commit d9018f5) |
| 3b | driver logic twice as wide | 0.3312 V |
| withdrawn | comparator resized for 3 mV (its 2.5 mV kick pulls TRI back at the turnover) | 0.3286 V, but double CLK edges at slow ramps |

What remains is a k that is flatter over temperature (an X swing at the quad that grows with the
bias current, which is proportional to 1/mu), or a comparator with both a short delay and little
kickback.

mult_reversal (limit 1.4 ns). The limit is what the ff_cold budgets of the plan leave for a linear
reversal. The reversal is now 3.2 to 6.9 ns (whole run of commit d9018f5), against 4.0 to 11.5 ns
before; the attempts below were run on intermediate netlists.

| Attempt | Change | tt / ss_cold / ss_hot / ff_cold |
|---|---|---|
| 1 | no fold starvation, nmos mirror 2/4 | 4.0 / 5.8 / 7.8 / 6.0 ns |
| 2 | smaller cascodes (MCA, MCB 4/0.35, MN0C, MN1C 4/0.5) | 4.8 / 6.0 / 8.2 / 6.7 ns, no gain |
| 3 | nmos mirror 6/1.5 | 3.5 / 7.2 / 5.9 / 5.4 ns, for 35% more offset |

The B half of each X step passes the nmos mirror, and the fold nodes A and B run at a few uA, so
the reversal trades against the output offset (see the offsets above).

mult_ios (budget 70 nA, worst of 30). From the `.ci/run` of commit d9018f5: 315 nA worst, about
106 nA sigma (sensitivity run). The attempts were the 3:1 source
ratio (151 to 190 nA sigma), pfet_01v8 32/8 sources (90 nA sigma, but the oscillator did not start
and the reversal slowed to 6 ns), and the present 20/5 sources with the 2.5/4 mirror (106 nA). The
quad alone gives 61 nA sigma inside the 300 fF X-line bound, which puts 70 nA worst of 30 out of
reach of this topology. The duty row, which the offset serves, is met (45.6 to 53.2%).

mult_yos (budget 3 mV, worst of 30). 3.9 mV worst, 1.7 mV sigma, down from 6.5 mV. The follower
sources were the largest part (2.4 mV sigma each as pfet_01v8_lvt 4/2) and are now pfet_01v8 8/8.
The quad (1.3 mV) and the followers (1 mV) remain; wider followers lower their own Vds at ff_hot.

Stretch rows. tri_pp_stretch is missed at ss_cold as above. The jitter estimate (`jitter`, from
.noise) is 0.18 to 0.28% (ff_hot) against 0.1%. At tt the ramp part grew from 656 to 679 ps with the
larger fold currents of mult, and the comparator part stayed near 820 ps (830 ps before), since the
comparator is unchanged.

## Start-up over mismatch

Vset = 0.02 V is where the output offset of mult weighs most against the product current, about
0.2 uA at 125 C. Over 30 fixed seeds at tt (row startup_mismatch, `.ci/run` of commit d9018f5) the
oscillator starts within 10.0 to 15.8 us. At ss_hot, `make startup-ss-hot` (30 seeds, schematic)
gave 20.4 to 29.5 us in 24 samples, 30.9 to 35.0 us in four (seeds 1, 13, 14 and 22), and in two
(seeds 19 and 21) fewer than three periods within the 40 us of the bench, so those two stall or
nearly stall. The nominal ss_hot start-up is 22.0 us. This is the case that the plan's 70 nA
offset budget was set for; with about 106 nA sigma the slow direction of a 2-sigma part keeps
only a few tens of nA. It stays open with mult_ios.

## Crossings

Each block's shortest bench also runs at the crossings of the ranges, which the locked corners do
not pair: fast devices at 1.62 V, slow devices at 1.98 V, tt at both temperatures, and passives
against the transistors (slow devices with low res and cap, fast with high). They form
`signoff/crossings.toml`, which CI runs too, and `make crossings` writes the table below. The first
pass missed two rows, both mended since (see the failures above): the folded cascode MCA of mult at
15 mV at ff, 1.62 V, 125 C, and the driver's level buffers in opposition at 56.2 and 59.7 deg.

<!-- crossings begin -->
From the schematic, made by `signoff run signoff/crossings.toml -j 8` with no mismatch. Missed values are in bold.

| Row | Figure | Limit | ff_1v62_cold | ff_1v62_hot | ss_1v98_cold | ss_1v98_hot | tt_cold | tt_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|
| integ_cap | `integ_cap.c_pf` | printed | 1.61 | 1.61 | 2.07 | 2.07 | 1.84 | 1.84 | 1.61 | 2.07 |
| mult_headroom | `mult_dc.margin_min_mv` | 50 mV min | 61.8 | 53.0 | 77.5 | 73.2 | 69.4 | 91.7 | 69.9 | 79.8 |
| mult_cx | `mult_dc.cx_ff` | 300 fF max | 258 | 244 | 258 | 243 | 258 | 244 | 252 | 252 |
| comp_delay_rise | `comp_delay.delay_rise_ns` | 4 ns max | 1.22 | 1.59 | 2.05 | 3.41 | 1.51 | 2.13 | 2.05 | 1.55 |
| comp_delay_fall | `comp_delay.delay_fall_ns` | 4 ns max | 1.68 | 1.56 | 1.15 | 0.436 | 1.61 | 1.33 | 2.28 | 1.10 |
| comp_kick | `comp_delay.kick_mv` | 3 mV max | 0.284 | 0.302 | 0.291 | 0.316 | 0.295 | 0.309 | 0.305 | 0.287 |
| driver_sq_settle | `driver_settle.sq_settle_ns` | 3 ns max | 1.79 | 1.86 | 1.52 | 1.69 | 1.71 | 1.78 | 2.08 | 1.54 |
| stability | `loops.pm_min_deg` | 60 deg min | 68.3 | 73.2 | 65.0 | 69.3 | 66.4 | 71.9 | 70.3 | 67.2 |
| bias_start, tramp_us=1 | `bias_start.t_start_us` | 10 us max | 0.622 | 0.482 | 0.543 | 0.510 | 0.578 | 0.486 | 0.537 | 0.592 |
| bias_start, tramp_us=100 | `bias_start.t_start_us` | 10 us max | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
<!-- crossings end -->
