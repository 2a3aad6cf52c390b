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

The whole oscillator is drawn in Magic, every cell and the top cell DRC and LVS clean, and it runs
at transistor level from the flat extraction of the top, the wiring between blocks included, at
the five locked corners and over the fixed-seed mismatch run. It is not yet signed off: the last
line of `signoff run signoff/sentry_ramp.toml` is SIGNOFF OPEN, and every open row, with its
figure and reason, is in `signoff/pending`. Every binding row of the specification is met with
the whole oscillator extracted. A lead resistor Rz in series with the MIM cancels the loop's
crossing-to-peak delay, which the drawn comparator and driver lengthened, so Rz went from 9 to
14 um once they were drawn: the triangle is 0.3070 to 0.3136 V at Vset 0.3 V and the linearity
5.02% at worst (ss_cold). The multiplier keeps its fold currents constant across each edge, so the
duty over 30 samples is 48.08 to 52.65%. Its own offset and reversal rows and the row on the
offset that changes sign with X (mult_e) stay open against budgets that this topology does not
reach, the driver's SQ settling misses its 3 ns budget once drawn, and start-up over mismatch at
ss_hot is recorded outside CI (see `doc/design_notes.md`). `signoff/core.toml` (DRC, LVS and
extraction of every cell and the top, and the row of each cell alone) is SIGNOFF OPEN on the
driver's SQ settling, and `signoff/headroom.toml` and the block benches at the twelve crossings
(`signoff/crossings.toml`, on the schematic) give SIGNOFF PASS. The Verilog-A model
(`model/sentry_ramp.va`, described in `doc/model.md`) takes its parameters from block benches at
each corner, Rz and the split of the ramp node included, and agrees with the extracted transistors
within 1.35% at every corner.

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

The extracted figures below come from `signoff run signoff/sentry_ramp.toml` on commit 2709dcc,
which simulates the flat extraction of the drawn top cell (C only, every block and the wiring
between them), at the five locked corners, with 30 fixed-seed mismatch samples at tt for duty,
start-up at 0.02 V and the multiplier offsets, and at ss_hot for mult_e. The schematic figures come
from `make schematic-figures` on the same commit, which runs the same benches with every block
from its schematic and the wiring between blocks as estimated before the top was drawn
(`netlist/wire_estimate.spice`). Every oscillator bench integrates with gear. "Worst" is the worst
corner or sample.

Each cell gives the schematic figure, then the extracted one. Every row is met.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| freq_min (Vset 0.3 V) | 2.2 MHz min | 4.94 / 4.50 MHz | 6.18 / 5.46 MHz | 2.50 / 2.33 MHz | 8.78 / 7.85 MHz | 3.47 / 3.19 MHz |
| tri_pp (Vset 0.3 V) | 0.27 to 0.33 V | 0.2959 / 0.3077 V | 0.2937 / 0.3136 V | 0.2988 / 0.3070 V | 0.2938 / 0.3093 V | 0.3013 / 0.3086 V |
| linearity (0.06 to 0.3 V) | 6% | 0.15 / 1.92% | 2.06 / 5.02% | 0.76 / 0.46% | 1.79 / 3.56% | 0.10 / 1.36% |
| supply_sens (Vset 0.15 V) | 4% | 1.08 / 1.48% | 2.79 / 3.72% | 1.40 / 1.57% | 1.76 / 2.46% | 1.26 / 1.73% |
| startup (Vset 0.02 V) | 30 us | 9.7 / 10.1 us | 8.9 / 9.4 us | 19.5 / 20.4 us | 5.7 / 5.7 us | 13.2 / 13.3 us |
| startup (Vset 0.3 V) | 30 us | 0.96 / 1.66 us | 1.25 / 1.89 us | 2.05 / 2.61 us | 0.60 / 0.83 us | 0.99 / 1.04 us |
| clk_edges (Vset 0.02 V) | exactly 1 a period | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| clk_edges (Vset 0.3 V) | exactly 1 a period | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| duty (tt, Vset 0.15 V, 30 samples) | 45 to 55% | 48.60 to 52.56% (sigma 1.14%) | 48.08 to 52.65% (sigma 1.06%) |

The extraction slows the loop. With every block drawn, the delay from a crossing to the
reversal of the current at Vset 0.3 V is 4.65 to 8.10 ns (model bench), 1.1 to 2.1 ns more than
with the core alone drawn (commit 31e55e1), mostly from the wiring on the comparator's inner nodes
and on the driver's SQ and references. So the frequency falls by 7 to 12% against the schematic
and the triangle rises by 7 to 20 mV, which Rz at 14 um leaves inside the band. The schematic runs take that Rz against their shorter delay, so their triangle sits
below 0.3 V. Linearity and supply sensitivity at ss_cold follow the same delay, whose share of the
period grows with frequency. The wiring between blocks is smaller than estimated on RAMP, TRI and
the X lines and larger on SQ, D, CLK and the bias lines (table below), 178 fF in all against
160 fF.

The other rows, every block extracted:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| idd (Vset 0.3 V) | 150 uA | 142.0 uA |  | tt only | met |
| function_tt (Vset 0.15 V) | 1.1 MHz min | 2.30 MHz |  | tt only | met |
| function (Vset 0.15 V) | 1.1 MHz min | 2.30 MHz | 1.17 MHz | ss_hot | met |
| stability | 60 deg min | 69.3 deg | 66.0 deg | ss_cold | met |
| bias_loop | 0.8 | 0.48 | 0.49 | ff_hot | met |
| bias_start (1 and 100 us ramps) | 10 us | 0.74 us | 0.89 us | ss_cold | met |
| model_agreement (0.06, 0.15 and 0.3 V) | 3% | 0.97% | 1.35% | ss_hot | met |
| tri_pp_stretch (stretch) | 0.288 to 0.312 V | 0.3077 V | 0.3136 V | ss_cold | missed at ss_cold, gates nothing |
| jitter (stretch, .noise estimate) | 0.1% | 0.19% | 0.24% | ff_hot | missed, gates nothing |

The project's own rows:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| restart_en | 30 us | 2.16 us | 2.53 us | ss_hot | met |
| restart_vset (-20 mV to 0.02 V) | 30 us | 10.8 us | 18.8 us | ss_hot | met |
| idd_off (EN low) | 1 uA | 0.22 uA | 0.28 uA | ff_hot | met |
| startup_mismatch (Vset 0.02 V, 30 samples) | 30 us |  | 16.6 us | sample 12 | met |
| mult_ios (30 samples, offset that keeps its sign) | 70 nA |  | 113 nA | sample 23 | missed |
| mult_yos (30 samples) | 3 mV |  | 7.0 mV | sample 8 | missed |
| mult_e (30 samples at ss_hot, offset that changes sign) | 80 nA |  | 96 nA | sample 8 | missed |
| mult_headroom (schematic, `signoff/headroom.toml`) | 50 mV min | 88 mV | 60 mV | ss_cold | met |
| mult_cx | 300 fF | 267 fF | 273 fF | ff_cold | met |
| mult_reversal (10 to 90%) | 1.4 ns | 8.3 ns | 11.1 ns | ff_hot | missed |

Drawn cells, from `signoff run signoff/core.toml` in `make check` on commit 2709dcc (DRC clean in
KLayout and Magic, LVS matched), each with its row on the cell alone:

| Cell | Area | Wiring capacitance | Block row | tt | Worst |
|---|---|---|---|---|---|
| bias | 1,400 um2 | 220 fF | bias_start, 10 us | 0.74 us | 0.89 us (ss_cold) |
| mult | 21,252 um2 | 2,065 fF (XP 33.5, XN 33.1 fF) | output current at Vset 0.3 V, 3.0 to 10 uA | 5.73 uA | 3.39 uA (ss_hot), 9.11 uA (ff_cold) |
| integ | 1,556 um2 | 94 fF | capacitance, 1.55 to 2.15 pF | 1.82 pF | 1.61 pF (ff), 2.04 pF (ss) |
| comp | 679 um2 | 120 fF | comp_delay, 4 ns | 2.74 / 2.46 ns | 3.98 ns (ss_cold, falling) |
| driver | 36,682 um2 | 2,817 fF (XP 47.7, XN 47.9 fF) | driver_sq_settle, 3 ns | 4.18 ns | 5.48 ns (ss_cold), missed |
| sentry_ramp | 85,340 um2 (359.3 x 237.5 um) | 5,554 fF with every cell, 238 fF more than the cells alone | the oscillator rows above | | |

The wiring capacitance is signoff's figure for each cell (`CELL.wiring_fF`, with the two named
nets summed from the same extraction). The wiring between blocks, from `make wiring` on the same
commit (each net's capacitance in the top's extraction less what each cell's own extraction gives
its port there), against the estimate that the schematic runs use:

| Net | Drawn | Estimated |
|---|---|---|
| xp | 15.1 fF | 20 fF |
| xn | 14.6 fF | 20 fF |
| ramp | 11.8 fF | 20 fF |
| TRI | 6.5 fF | 30 fF |
| SQ | 26.8 fF | 10 fF |
| CLK | 28.6 fF | 10 fF |
| d | 22.0 fF | 5 fF |
| ibm | 19.9 fF | 15 fF |
| ibc | 10.3 fF | 15 fF |
| ibd | 22.3 fF | 15 fF |

SQ, D and CLK are long because comp sits above mult at RAMP, which keeps the ramp node short,
while the driver's ports face mult at its bottom. The planted layout fault
`tests/faults/xp_xn_crossed.patch`, which gives the two X rows each other's trunk at mult, is
caught by LVS of the top (`lvs:sentry_ramp` in `signoff/core.toml`).

`make startup-ss-hot` (Vset 0.02 V, 30 seeds at ss_hot) is a recorded run outside CI; its last
record predates the drawn top and is in `signoff/pending` and `doc/design_notes.md`.

The block benches at the twelve crossings (`signoff/crossings.toml`), among them the whole
oscillator's triangle at the six crossings of the passives against the transistors, all pass on
the schematic (`make crossings` on commit 2709dcc); their table is in `doc/design_notes.md`. The
CI time is given with the final run in `doc/design_notes.md`.

The unmet rows have their reasons in `signoff/pending` and their causes and attempts in
`doc/design_notes.md`.

## Use

    make sim                # frequency, duty and swing at typical, Vset = 0.02 and 0.3 V
    make check              # the test command: netlists, layout, unit tests, signoff run on each configuration
    make layout             # GDS of every cell and the top from layout/*.tcl, in build/layout
    make layout-png         # doc/CELL_layout.png for every cell and the top, from the GDS
    make wiring             # wiring capacitance of the nets between blocks against the estimate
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
