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
`signoff sim build/dev/mult.toml mult_dc --corner C` (schematic, the configuration of
`signoff/sentry_ramp.toml` reduced to mult). The tt column meets the 50 mV budget. The ss_cold and
ff_hot columns do not and stay open for the corner work.

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| quad M1, M2 | 670 | 171 | 680 |
| quad M3, M4 | 584 | -38 | 629 |
| replica MR1 to MR4 | 587 | 552 | 594 |
| followers MF1, MF2 | 308 | 428 | 162 |
| follower sources MIF1, MIF2 | 201 | -13 | 453 |
| pmos sources MPA, MPB | 75 | 71 | 84 |
| mirror input MP0A, MP0B | 171 | 156 | 179 |
| mirror cascode MP0C | 307 | 550 | -2 |
| folded cascodes MCA, MCB | 159 | 43 | 252 |
| nmos mirror MN0, MN1 | 129 | 130 | 133 |
| nmos cascodes MN0C, MN1C | 178 | -110 | 98 |
| bias devices MB1 to MB8 | 461 | 356 | 189 |

The shunts MS1 and MS2 are left out because they regulate in triode by design. Output current at
Vset = 0.3 V is 5.6 uA at tt, 6.9 uA at ss_cold and 3.6 uA at ff_hot. The Y curvature,
I(0.3 V) / 2 I(0.15 V) - 1, is -0.9% at tt, -16% at ss_cold and +0.5% at ff_hot. Each X input
loads its line with 247 fF at tt. The supply current of mult alone, with its 2 uA bias, is 51 uA.

### Offsets

From `signoff sim build/dev/mult.toml mult_dc --corner tt --samples 30` (schematic, 30 fixed
seeds): output offset current from -205 to +175 nA (sigma 110 nA), Y offset from -5.9 to +6.5 mV
(sigma 3.3 mV). The plan's budgets of 70 nA and 3 mV are missed. The duty limit at Vset = 0.15 V
allows somewhat under 250 nA, because the measured duty moves about 1.2 times faster than
Ios / 2 Io predicts.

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
| bias | pfet_01v8 0.42/20 had no model at ss | no bin for that length | devices at L = 8 |
| bias | start-up pull-up drew 1 uA at tt | an always-on long pmos | pull-up gated by vn, 0.14 uA after start-up |
| bias | copies differed by up to 5.6% in 30 samples | weak-inversion mirror W/L 1 at L = 4 | W/L 1/4 at L = 8: 3.0% |
| comp | offset split the two delays (2.07 and 1.19 ns at tt) | a systematic 1.1 mV offset moves one edge later and the other earlier by offset / slope | the pull-down of the push-pull node trimmed to 0.85 of its mirror |
| comp | EN-low current of 3 uA at ff_hot | short lvt pmos conduct at Vgs = 0 at 125 C | a pfet_01v8 header of L = 0.3 over the second stage |
| comp | cross-coupled loads made the first stage slower | more gain but more lag | diode loads only |

## Open for the corner work

- ss_cold headroom in mult: the quad's smallest overdrive and the nmos cascodes. A lift that
  follows the nmos threshold would keep the overdrive, because the follower's overdrive collapses
  at the cold corner.
- The comparator's random offset has a sigma of about 8 to 13 mV. It moves both thresholds alike,
  so the amplitude and duty do not follow it, but it shifts the triangle's centre.
- mult takes about 48 uA at tt against its 45 uA budget.

## Crossings

<!-- crossings begin -->
<!-- crossings end -->
