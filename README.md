# sentry-ramp

sentry-ramp is the PWM ramp oscillator of a buck controller in SKY130, on 1.8 V devices, for a
supply of 1.62 to 1.98 V and -40 to 125 C. It makes a triangle (TRI) and a square (SQ, and CLK at
rail levels) whose frequency follows the control voltage Vset and whose amplitude does not.

A square-law four-quadrant multiplier is the transconductor of the integrator. Its X input is the
square itself, driven differentially, and its Y input is Vset about VCM, so it charges the grounded
MIM capacitor with Io = k (XP - XN) Vset. The comparator compares the triangle with SQ, so its two
thresholds are the two levels of SQ. A half period is C_TRI 2VSQ / (k 2VSQ Vset), in which VSQ
cancels:

    f = k Vset / (2 C_TRI)        Vtri,pp = VREFH - VREFL = 2 VSQ

where C_TRI is the whole TRI node. The technique follows the journal paper that compares two
electronically tunable triangular and square wave generators built from the modular cells of one
IC, Section 3.1 ("Resistor-Less Generator Using Voltage Tunable OTA-Based Integrator and
Differential Voltage Current Conveyor in Schmitt Trigger"), where a multiplier serves as the
voltage-tunable integrator and the trigger thresholds equal the square's amplitude.

## Status

The whole oscillator runs at transistor level (schematic) at the five locked corners and over the
fixed-seed mismatch run. It is not yet signed off: the last line of `signoff run
signoff/sentry_ramp.toml` is SIGNOFF OPEN, and every open row, with its figure and reason, is in
`signoff/pending`. Every binding row of the specification that the schematic can show is met
except the triangle amplitude at ss_cold, which is 0.331 V against 0.33 V, and start-up at
Vset 0.02 V over mismatch at ss_hot misses 30 us in 6 of 30 seeds. The multiplier's own
offset and reversal rows stay open against budgets that this topology does not reach (see
`doc/design_notes.md`). The block benches also pass at the eight crossings of the ranges
(`signoff/crossings.toml`, SIGNOFF PASS). Nothing is drawn yet, and the Verilog-A model and the
datasheet are not written.

## Block diagram

    VSETP VSETN                                         VREFH VREFL VCM
       |    |                                             |    |    |
       v    v                                             v    v    v
     +--------+   Io   +-------+  TRI  +------+   D   +-------------+
     |  mult  |------->| integ |------>| comp |------>|   driver    |---> SQ (comp INP)
     +--------+        +-------+  INN  +------+       |             |---> CLK
        ^   ^                             ^ INP       |             |
        |   +----------- XP, XN ----------|-----------|             |
        |                                 +--- SQ ----+-------------+
      bias: IBM to mult, IBC to comp, IBD to driver; EN powers every block down

| Cell | View | Ports |
|---|---|---|
| `sentry_ramp` | hand-written SPICE, `netlist/sentry_ramp.spice` | VDD VSS EN VSETP VSETN VCM VREFH VREFL TRI SQ CLK |
| `bias` | xschem | VDD VSS EN IBM IBC IBD |
| `mult` | xschem | VDD VSS XP XN YP YN OUT IB |
| `integ` | xschem | TRI VSS |
| `comp` | xschem | VDD VSS INP INN OUT IB EN |
| `driver` | xschem | VDD VSS D VREFH VREFL VCM SQ XP XN CLK IB EN |

| Pin | Level | Function |
|---|---|---|
| VSETP, VSETN | VCM ± Vset/2 | control input, Vset from 0.02 to 0.3 V |
| VCM | 0.9 V | common-mode reference |
| VREFH, VREFL | 1.05 V, 0.75 V | square levels, VCM ± VSQ |
| EN | 1.8 V logic | high runs, low powers down with SQ at VREFL and CLK low |
| TRI | 0.75 to 1.05 V | triangle |
| SQ | VREFL or VREFH | square, the comparator's threshold |
| CLK | 0 or VDD | the square at rail levels |

The leaf cells are xschem schematics written by `design/schgen.tcl` from the cell descriptions in
`design/src/`, which keep the reason for each size beside the device. The schematics are generated
files and are not edited by hand. Block notes, the multiplier's headroom table and every design
failure met so far are in `doc/design_notes.md`; the review of the plan is in
`doc/design_review.rst`.

## Results

Every figure below is from the schematic (no layout is drawn yet), made by one run of `.ci/run` in
a fresh clone of commit d9018f5, whose `signoff run signoff/sentry_ramp.toml` covers the five
locked corners with 30 fixed-seed mismatch samples at tt for duty, start-up at 0.02 V and the
multiplier offsets. "Worst" is the worst corner or sample.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| startup (Vset 0.02 / 0.3 V) | 30 us | 11.0 / 1.13 us | 22.0 us | ss_hot, 0.02 V | met |
| freq_min (Vset 0.3 V) | 2.2 MHz min | 4.39 MHz | 2.31 MHz | ss_hot | met |
| tri_pp (Vset 0.3 V) | 0.27 to 0.33 V | 0.317 V | 0.331 V | ss_cold | missed |
| supply_sens (Vset 0.15 V) | 4% | 0.91% | 2.89% | ss_cold | met |
| linearity (0.06 to 0.3 V) | 6% | 2.93% | 5.78% | ss_cold | met |
| duty (Vset 0.15 V, 30 samples) | 45 to 55% | | 45.6 to 53.2% | sample 19 | met |
| idd (Vset 0.3 V) | 150 uA | 123.5 uA | | tt only | met |
| function_tt (Vset 0.15 V) | 1.1 MHz min | 2.28 MHz | | tt only | met |
| function (Vset 0.15 V) | 1.1 MHz min | 2.28 MHz | 1.17 MHz | ss_hot | met |
| stability | 60 deg min | 68.3 deg | 64.5 deg | ss_cold | met |
| bias_loop | 0.8 | 0.48 | 0.49 | ff_hot | met |
| bias_start (1 and 100 us ramps) | 10 us | 0.55 us | 0.69 us | ss_cold | met |
| model_agreement | 3% | | | | not built |
| tri_pp_stretch (stretch) | 0.288 to 0.312 V | 0.317 V | 0.331 V | ss_cold | missed, gates nothing |
| jitter (stretch, .noise estimate) | 0.1% | 0.22% | 0.28% | ff_hot | missed, gates nothing |

The project's own rows:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| restart_en | 30 us | 1.8 us | 2.1 us | ss_hot | met |
| restart_vset (-20 mV to 0.02 V) | 30 us | 10.6 us | 20.3 us | ss_hot | met |
| idd_off (EN low) | 1 uA | 0.04 uA | 0.08 uA | ff_hot | met |
| startup_mismatch (Vset 0.02 V, 30 samples) | 30 us | | 15.8 us | sample 13 | met |
| mult_ios (30 samples) | 70 nA | | 315 nA | sample 10 | missed |
| mult_yos (30 samples) | 3 mV | | 3.9 mV | sample 13 | missed |
| mult_headroom | 50 mV min | 80 mV | 57 mV | ss_cold | met |
| mult_cx | 300 fF | 252 fF | 259 fF | ff_cold | met |
| mult_reversal | 1.4 ns | 4.7 ns | 6.9 ns | ss_hot | missed |

`make startup-ss-hot` (Vset 0.02 V, 30 seeds at ss_hot, schematic) is a recorded run outside CI:
24 seeds start within 20.4 to 29.5 us, four take 30.9 to 35.0 us and two do not settle within the
40 us of the bench, so start-up over mismatch at the hot corner stays open with the multiplier's
offset.

At tt the oscillator runs at 2.28 MHz and 4.39 MHz for Vset of 0.15 and 0.3 V, with a triangle of
0.317 V at 0.3 V. The block benches at the eight crossings (`signoff/crossings.toml`) all pass;
their table is in `doc/design_notes.md`. The whole `.ci/run` took 1772 s on 8 cores, of which the
start-up run over 30 samples at 0.02 V is the largest part.

The unmet rows have their reasons in `signoff/pending` and their causes and attempts in
`doc/design_notes.md`.

## Use

    make sim             # frequency, duty and swing at typical, Vset = 0.02 and 0.3 V
    make check           # the test command: netlists, unit tests, signoff run on each configuration
    make crossings       # block benches at the crossings, tabled in doc/design_notes.md
    make startup-ss-hot  # start-up at Vset 0.02 V over 30 seeds at ss_hot

`make check` is what `.ci/run` calls. It needs `signoff`, the project's sign-off command, which is
installed on the project's machines with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `design/` | cell descriptions (`src/`), generated schematics, the generator |
| `netlist/` | the top level, with estimated wire loads between blocks |
| `benches/` | ngspice decks, the controller harness, and `measure.tcl` (waveform measurements and the line fit) |
| `signoff/` | the configurations (`sentry_ramp.toml`, `crossings.toml`), the copy of the locked limits, `pending` |
| `scripts/` | `crossings_table.tcl`, which writes the crossings table into the design notes |
| `tests/` | unit tests of `measure.tcl` and of the table script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the review table |
