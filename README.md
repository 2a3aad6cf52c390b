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

where C_TRI is the whole ramp node. The multiplier and the comparator sit on the node RAMP, which
a resistor Rz joins to the MIM's top plate, the TRI pin. RAMP runs Io Rz ahead of TRI, so the
comparator trips early by Rz C_T (C_T the TRI side), which cancels the delay from the crossing to
the reversal of the current. The technique follows the journal paper that compares two
electronically tunable triangular and square wave generators built from the modular cells of one
IC, Section 3.1 ("Resistor-Less Generator Using Voltage Tunable OTA-Based Integrator and
Differential Voltage Current Conveyor in Schmitt Trigger"), where a multiplier serves as the
voltage-tunable integrator and the trigger thresholds equal the square's amplitude.

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, electrical
characteristics and typical curves, and how to connect the cell.

## Status

The whole oscillator runs at transistor level at the five locked corners and over the fixed-seed
mismatch run, with the core (mult and integ) drawn in Magic, DRC and LVS clean, and simulated from
its extraction. It is not yet signed off: the last line of `signoff run signoff/sentry_ramp.toml`
is SIGNOFF OPEN, and every open row, with its figure and reason, is in `signoff/pending`. Every
binding row of the specification is met with the core extracted. A lead resistor Rz in series
with the MIM cancels the loop's crossing-to-peak delay, so the triangle is 0.3048 to 0.3076 V at
Vset 0.3 V and meets the stretch band of 4% at every corner, and the linearity is 3.89% at worst
(ss_cold). The multiplier keeps its fold currents constant across each edge: its drain pairs, its
folds and its nmos mirror are exchanged at every CLK edge, so the duty over 30 samples is 48.95
to 52.27%. Its own offset and reversal rows and the row on the offset that changes sign with X
(mult_e) stay open against budgets that this topology does not reach, and start-up over mismatch
at ss_hot is recorded outside CI (see `doc/design_notes.md`). `signoff/core.toml` (DRC, LVS and
extraction of the core), `signoff/headroom.toml` and the block benches at the twelve crossings
(`signoff/crossings.toml`) give SIGNOFF PASS. The Verilog-A model (`model/sentry_ramp.va`,
described in `doc/model.md`) takes its parameters from block benches at each corner, Rz and the
split of the ramp node included, and agrees with the transistors within 1.18% at every corner.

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

| Cell | View | Ports |
|---|---|---|
| `sentry_ramp` | hand-written SPICE (`netlist/sentry_ramp.spice`), Magic (`layout/sentry_ramp.tcl`) | VDD VSS EN VSETP VSETN VCM VREFH VREFL TRI SQ CLK |
| `bias` | xschem, Magic (`layout/bias.tcl`) | VDD VSS EN IBM IBC IBD |
| `mult` | xschem, Magic (`layout/mult.tcl`) | VDD VSS XP XN YP YN OUT IB CK |
| `integ` | xschem, Magic (`layout/integ.tcl`) | RAMP TRI VSS |
| `comp` | xschem, Magic (`layout/comp.tcl`) | VDD VSS INP INN OUT IB EN |
| `driver` | xschem, Magic (`layout/driver.tcl`) | VDD VSS D VREFH VREFL VCM SQ XP XN CLK IB EN |

| Pin | Level | Function |
|---|---|---|
| VSETP, VSETN | VCM ± Vset/2 | control input, Vset from 0.02 to 0.3 V |
| VCM | 0.9 V | common-mode reference |
| VREFH, VREFL | 1.05 V, 0.75 V | square levels, VCM ± VSQ |
| EN | 1.8 V logic | high runs, low powers down with SQ at VREFL and CLK low |
| TRI | 0.75 to 1.05 V | triangle |
| SQ | VREFL or VREFH | square, the comparator's threshold |
| CLK | 0 or VDD | the square at rail levels |

The leaf cells are xschem schematics drawn as circuits, with the reason for each size beside the
device and a symbol for each cell. Every cell and the top are drawn in Magic by one Tcl script
each (`make layout`), and `make layout-png` draws each of them into `doc/`. Block notes, the layout, the multiplier's headroom table and every design
failure met so far are in `doc/design_notes.md`; the reviews are in `doc/design_review.rst`.

## Results

The extracted figures below come from `make check` on commit 31e55e1, whose `signoff run
signoff/sentry_ramp.toml` simulates mult and integ from their extraction (C only) and bias, comp
and driver from their schematics, at the five locked corners, with 30 fixed-seed mismatch samples
at tt for duty, start-up at 0.02 V and the multiplier offsets, and at ss_hot for mult_e. The wire
loads between blocks in `netlist/sentry_ramp.spice` are still estimates and stay until the top
level is drawn. The schematic figures come from `make schematic-figures` on commit eb60863, whose
circuits and benches are those of 31e55e1, which runs the same benches with every block from its
schematic. Every oscillator bench integrates with gear. "Worst" is the worst corner or sample.

Each cell gives the schematic figure, then the extracted one.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| freq_min (Vset 0.3 V) | 2.2 MHz min | 4.84 / 4.51 MHz | 5.97 / 5.55 MHz | 2.46 / 2.31 MHz | 8.57 / 7.90 MHz | 3.41 / 3.17 MHz | met |
| tri_pp (Vset 0.3 V) | 0.27 to 0.33 V | 0.3035 / 0.3048 V | 0.3054 / 0.3073 V | 0.3041 / 0.3054 V | 0.3037 / 0.3051 V | 0.3044 / 0.3076 V | met |
| linearity (0.06 to 0.3 V) | 6% | 1.02 / 1.23% | 3.33 / 3.89% | 0.10 / 0.15% | 2.61 / 2.95% | 0.72 / 0.86% | met |
| supply_sens (Vset 0.15 V) | 4% | 1.09 / 1.10% | 2.87 / 3.16% | 1.31 / 1.34% | 1.87 / 1.92% | 1.06 / 1.21% | met |
| startup (Vset 0.02 V) | 30 us | 9.9 / 10.4 us | 8.9 / 9.4 us | 19.5 / 20.5 us | 5.6 / 6.0 us | 13.3 / 13.9 us | met |
| startup (Vset 0.3 V) | 30 us | 0.96 / 1.05 us | 1.44 / 1.34 us | 1.72 / 1.80 us | 0.61 / 0.70 us | 1.01 / 1.12 us | met |
| clk_edges (Vset 0.02 V) | exactly 1 a period | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |
| clk_edges (Vset 0.3 V) | exactly 1 a period | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |

Before Rz (commit 2a2c754) the extracted triangle reached 0.3284 V and the linearity 5.95% at
ss_cold. The double CLK edge that the schematic gave at ff_cold came from trapezoidal integration,
which the benches no longer use.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| duty (tt, Vset 0.15 V, 30 samples) | 45 to 55% | 48.57 to 52.59% (sigma 1.14%) | 48.95 to 52.27% (sigma 0.86%) | met |

The other rows, with mult and integ extracted:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| idd (Vset 0.3 V) | 150 uA | 129.0 uA |  | tt only | met |
| function_tt (Vset 0.15 V) | 1.1 MHz min | 2.29 MHz |  | tt only | met |
| function (Vset 0.15 V) | 1.1 MHz min | 2.29 MHz | 1.16 MHz | ss_hot | met |
| stability | 60 deg min | 68.3 deg | 64.6 deg | ss_cold | met |
| bias_loop | 0.8 | 0.48 | 0.49 | ff_hot | met |
| bias_start (1 and 100 us ramps) | 10 us | 0.55 us | 0.69 us | ss_cold | met |
| model_agreement (0.06, 0.15 and 0.3 V) | 3% | 0.78% | 1.18% | ss_hot | met |
| tri_pp_stretch (stretch) | 0.288 to 0.312 V | 0.3048 V | 0.3076 V | ff_hot | met at every corner |
| jitter (stretch, .noise estimate) | 0.1% | 0.22% | 0.28% | ff_hot | missed, gates nothing |

The project's own rows:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| restart_en | 30 us | 1.69 us | 2.06 us | ss_hot | met |
| restart_vset (-20 mV to 0.02 V) | 30 us | 10.9 us | 19.0 us | ss_hot | met |
| idd_off (EN low) | 1 uA | 0.22 uA | 0.28 uA | ff_hot | met |
| startup_mismatch (Vset 0.02 V, 30 samples) | 30 us |  | 19.4 us | sample 18 | met |
| mult_ios (30 samples, offset that keeps its sign) | 70 nA |  | 113 nA | sample 23 | missed |
| mult_yos (30 samples) | 3 mV |  | 7.0 mV | sample 8 | missed |
| mult_e (30 samples at ss_hot, offset that changes sign) | 80 nA |  | 96 nA | sample 8 | missed |
| mult_headroom (schematic, `signoff/headroom.toml`) | 50 mV min | 88 mV | 60 mV | ss_cold | met |
| mult_cx | 300 fF | 267 fF | 273 fF | ff_cold | met |
| mult_reversal (10 to 90%) | 1.4 ns | 8.1 ns | 10.9 ns | ss_hot | missed |

Drawn cells, from `signoff run signoff/core.toml` in the same run (DRC clean in KLayout and Magic,
LVS matched, SIGNOFF PASS):

| Cell | Area | Wiring capacitance | Block row |
|---|---|---|---|
| mult | 21252 um2 | 2065 fF (XP 33.5, XN 33.1 fF) | output current at Vset 0.3 V, 3.39 to 9.11 uA (limit 3.0 to 10 uA) |
| integ | 1468 um2 | 94 fF (TRI 92.3, RAMP 2.0 fF) | capacitance 1.61 to 2.04 pF (limit 1.55 to 2.15 pF) |

`make startup-ss-hot` (Vset 0.02 V, 30 seeds at ss_hot, mult and integ extracted) is a recorded
run outside CI; its last record is in `signoff/pending` and `doc/design_notes.md`.

At tt the oscillator runs at 2.29 MHz and 4.51 MHz for Vset of 0.15 and 0.3 V (extracted), with a
triangle of 0.305 V at 0.3 V. The block benches at the twelve crossings (`signoff/crossings.toml`),
among them the whole oscillator's triangle at the six crossings of the passives against the
transistors, all pass on the schematic; their table is in `doc/design_notes.md`. The CI time is
given with the final run in `doc/design_notes.md`.

The unmet rows have their reasons in `signoff/pending` and their causes and attempts in
`doc/design_notes.md`.

## Use

    make sim                # frequency, duty and swing at typical, Vset = 0.02 and 0.3 V
    make check              # the test command: netlists, layout, unit tests, signoff run on each configuration
    make layout             # GDS of mult and integ from layout/*.tcl, in build/layout
    make layout-png         # doc/mult_layout.png and doc/integ_layout.png from the GDS
    make crossings          # block benches at the crossings, tabled in doc/design_notes.md
    make schematic-figures  # the rows of the results table on the schematic, every corner
    make startup-ss-hot     # start-up at Vset 0.02 V over 30 seeds at ss_hot
    make tri-load           # frequency and triangle against the load on TRI, 0 to 300 fF
    make model              # the Verilog-A model compiled by OpenVAF, build/model/sentry_ramp.osdi
    make sweep JOBS=5       # the model over Vset and Vset steps at every corner, recorded in doc/sweep.md
    make plots              # the datasheet's curves in doc/, from make sweep and a start-up run

`make check` is what `.ci/run` calls. It needs `signoff`, the project's sign-off command, which is
installed on the project's machines with ngspice, xschem, Magic, KLayout, OpenVAF and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `design/` | xschem schematics and symbols of the leaf cells |
| `layout/` | Magic Tcl of mult and integ |
| `netlist/` | the top level, with estimated wire loads between blocks |
| `model/` | the Verilog-A model |
| `benches/` | ngspice decks, the controller harness, `measure.tcl` (waveform measurements and the fits), and the model's command bench `model.tcl` with the deck pieces it shares with the sweep (`decks.tcl`) |
| `signoff/` | the configurations, the copy of the locked limits, `pending` |
| `scripts/` | `crossings_table.tcl`, which writes the crossings table into the design notes, `layout_png.py`, which draws a GDS for the documents, `sweep.tcl`, the model sweep, and `plots.tcl` with `plots.gp`, the datasheet's curves |
| `tests/` | unit tests of `measure.tcl` and of the table script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, model manual, model sweep record, design notes, the review table, curves and layout pictures |

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/sentry_ramp.toml` | models | every locked row and the project's own rows, on the whole circuit with mult and integ extracted |
| `signoff/core.toml` | analog | DRC, LVS and extraction of mult and integ, one row on each, and the layout fault |
| `signoff/headroom.toml` | models | Vds - Vdsat of every device of mult at the five corners, on the schematic, which keeps the device names |
| `signoff/crossings.toml` | models | each block's shortest bench at the twelve crossings of the ranges, and the whole oscillator's triangle at the six of the passives against the transistors, on the schematic |

Each planted fault is a patch that signoff applies to a copy of the project, and each is caught
in `make check` on commit 31e55e1:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/xn_on_vcm.patch` | mult's XN input left on VCM | function_tt: 0 MHz at tt |
| `tests/faults/tri_load_typo.patch` | the TRI wire load typed as 300 fF for 30 fF, which moves C_TRI of the model bench | freq_min: 2.08 MHz at ss_hot |
| `tests/faults/quad_gates_swapped.patch` | two gate drops of the quad on each other's X track, in the layout | LVS of mult, in `signoff/core.toml` |
