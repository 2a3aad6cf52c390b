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

The whole oscillator runs at transistor level (schematic) at typical from power-up. It is not yet
signed off: the last line of `signoff run` is SIGNOFF OPEN, and every open row, with its figure
and reason, is in `signoff/pending`. Corners are the next step of the work; the multiplier is still
short of headroom at ss_cold, and linearity misses its limit at typical by about 2 points of
percent. Nothing is drawn yet, and the Verilog-A model and the datasheet are not written.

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

Every figure below is from the schematic (no layout is drawn yet), made by one run of
`signoff run signoff/sentry_ramp.toml` over the five locked corners, with 30 fixed-seed mismatch
samples at tt for duty and the multiplier offsets. "Worst" is the worst corner or sample.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| startup (Vset 0.02 / 0.3 V) | 30 us | 13.1 / 1.28 us | 25.3 us | ss_hot, 0.02 V | met |
| freq_min (Vset 0.3 V) | 2.2 MHz min | 4.30 MHz | 2.11 MHz | ss_hot | missed |
| tri_pp (Vset 0.3 V) | 0.27 to 0.33 V | 0.318 V | 0.331 V | ss_cold | missed |
| supply_sens (Vset 0.15 V) | 4% | 0.66% | 3.17% | ff_hot | met |
| linearity (0.06 to 0.3 V) | 6% | 4.61% | 24.7% | ss_cold | missed |
| duty (Vset 0.15 V, 30 samples) | 45 to 55% | 50.1% nominal | 45.2 to 55.7% | samples 20 and others | missed by one sample |
| idd (Vset 0.3 V) | 150 uA | 108.5 uA | | tt only | met |
| function_tt (Vset 0.15 V) | 1.1 MHz min | 2.27 MHz | | tt only | met |
| function (Vset 0.15 V) | 1.1 MHz min | 2.27 MHz | 1.15 MHz | ss_hot | met |
| bias_loop | 0.8 | 0.48 | 0.49 | ff_hot | met |
| bias_start (1 and 100 us ramps) | 10 us | 0.55 us | 0.69 us | ss_cold | met |
| model_agreement | 3% | | | | not built |
| tri_pp_stretch (stretch) | 0.288 to 0.312 V | 0.318 V | 0.331 V | ss_cold | missed, gates nothing |
| jitter (stretch, .noise estimate) | 0.1% | 0.21% | 0.29% | ff_hot | missed, gates nothing |

The project's own rows:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| driver_pm | 60 deg min | 62.6 deg | 60.6 deg | ff_hot | met |
| restart_en | 30 us | 1.8 us | 2.6 us | ss_hot | met |
| restart_vset (-20 mV to 0.02 V) | 30 us | 12.5 us | 23.3 us | ss_hot | met |
| idd_off (EN low) | 1 uA | 0.007 uA | 1.22 uA | ff_hot | missed |
| mult_ios (30 samples) | 70 nA | | 205 nA | sample 17 | missed |
| mult_yos (30 samples) | 3 mV | | 6.5 mV | sample 15 | missed |
| mult_headroom | 50 mV min | 75 mV | -110 mV | ss_cold | missed |
| mult_cx | 300 fF | 247 fF | 255 fF | ff_cold | met |

At tt the oscillator runs at 0.315 MHz, 2.27 MHz and 4.30 MHz for Vset of 0.02, 0.15 and 0.3 V,
with a duty of 50.9%, 50.1% and 50.1% and a triangle of 0.301, 0.309 and 0.318 V (the 0.02 V point
from `make sim`, schematic). The whole run takes about 9 minutes on 8 cores; the longest benches are
linearity (220 s a corner), modes (110 s) and supply (85 s).

The unmet rows have their reasons in `signoff/pending` and their causes in `doc/design_notes.md`.

## Use

    make sim      # frequency, duty and swing at typical, Vset = 0.02 and 0.3 V
    make check    # the test command: netlists, unit tests, signoff run on each configuration

`make check` is what `.ci/run` calls. It needs `signoff`, the project's sign-off command, which is
installed on the project's machines with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `design/` | cell descriptions (`src/`), generated schematics, the generator |
| `netlist/` | the top level, with estimated wire loads between blocks |
| `benches/` | ngspice decks, the controller harness, and `measure.tcl` (waveform measurements and the line fit) |
| `signoff/` | the configuration, the copy of the locked limits, `pending` |
| `tests/` | unit tests of `measure.tcl`, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the review table |
