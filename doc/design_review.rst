Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had the
specification and the plan and nothing else. Each finding below is a failing
case they worked through by hand, with its fix and the bench or row that now
covers it. A second review of the revised plan added C1 and C2. Rows named here
are in ``signoff/sentry_ramp.toml`` or in the locked limits it includes. Status
is as of the last full ``signoff run`` recorded in the README.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - ss, -40 C, 1.62 V, Vset 0.3 V: an NMOS quad with the 0.75 to 1.05 V
       levels on its gates and Y on its sources needs its sources below
       ground to stay in square law.
     - X is driven on the quad gates from copies of the references lifted by
       0.25 V in the driver. Y reaches the quad sources through flipped
       followers of the quad's own device and length, whose body effect
       cancels the quad's, so no deep n-well is needed. The quad drains sit
       on folded cascodes near VDD - 0.25 V.
     - ``mult_dc`` node table at tt, ss_cold and ff_hot (row
       ``mult_headroom`` at every corner); ``linearity`` and ``freq_min`` at
       every corner. The ss_cold corner is still short of headroom and
       stands in ``signoff/pending``.
   * - R2
     - fatal
     - ss_hot, Vset 0.02 V, one sample with 180 nA of output offset: the loop
       stalls or starts in 46 us; no Y offset was budgeted.
     - The mirror input carries a replica of the quad's constant total
       current, so the large pmos sources never carry the X step and can be
       long. Output offset and Y offset are own rows over 30 samples.
     - ``mult_ios`` and ``mult_yos`` (30 samples at tt); ``duty`` (30
       samples at tt). The 30-seed start-up run at ss_hot is not yet made.
   * - R3
     - serious
     - tt, Vset 0.06 to 0.3 V: XN held at VCM moves the X common mode 0.15 V
       at every edge and gave 7.2 to 7.5% fit error.
     - XP and XN are complementary between the same two levels.
     - ``tri_pp`` and ``linearity``; the planted fault ``xn_on_vcm`` breaks
       exactly this and fails ``function_tt``.
   * - R4
     - serious
     - ff_cold: SQ through 5 kOhm cannot settle in 3 ns with a matched quad
       on it.
     - SQ carries only the comparator input and the switches. XP and XN come
       from buffered, decoupled levels in the driver.
     - ``driver_settle`` bench (SQ and X settling); ``osc`` and
       ``linearity`` rows.
   * - R5
     - serious
     - ss_hot, Vset 0.3 V, core extracted: f fell to 2.18 to 2.22 MHz once
       the whole TRI node was counted.
     - The frequency budget uses C_TRI of the whole node; the MIM is 1.84 pF
       for 2.0 pF at tt.
     - ``freq_min`` at every corner; extracted once the core is drawn
       (pending).
   * - R6
     - serious
     - ss_hot, Vset 0.02 V, 1 us ramp: 34.5 us to start.
     - Bias up within 3 us; no clamp on TRI (see C2).
     - ``startup`` and ``bias_start`` at every corner.
   * - R7
     - serious
     - ff_cold, Vset 0.3 V: a 1.2 ns comparator is out of reach, and the
       overshoot then misses the 4% stretch row.
     - Delay budget 2.5, 4 and 1.8 ns at tt, ss_hot and ff_cold. The stretch
       row is expected to print unmet.
     - ``tri_pp`` and ``tri_pp_stretch``; ``comp_delay`` bench.
   * - R8
     - serious
     - ff_cold: the period stretch of 4 (td + tau_X) costs 3.7% of fit error.
     - Counted in the linearity budget (3% delay, 2% quad).
     - ``linearity`` at ff_cold.
   * - m1
     - minor
     - No bench toggled EN or stepped Vset up from below zero; EN-low leakage
       at ff_hot was not counted.
     - ``modes`` bench.
     - ``restart_en``, ``restart_vset`` and ``idd_off`` at every corner.
   * - m2
     - minor
     - CPU time was not planned.
     - Benches other than start-up start with TRI inside its band; CI is
       timed.
     - the CI log (``ci time``).
   * - m3
     - minor
     - The model read 7% fast with the integ cell's C alone.
     - The model takes C_TRI of the whole node.
     - ``model_agreement`` (pending, the model is not built).
   * - m4
     - minor
     - The supply bench saw only the two ends of the range.
     - 1.62, 1.8 and 1.98 V in one deck, (max - min) / mean.
     - ``supply_sens``.
   * - C1
     - serious
     - A quad sized for 70 nA of offset puts about 1.6 pF on each X line,
       which a 15 uA follower settles in 6 ns.
     - The X capacitance is bounded at 300 fF per line for both blocks. The
       levels are held by OTA buffers on MIM decoupling and switched by
       transmission gates. The quad is sized for the duty limit (about
       250 fF per line), and the 70 nA budget stays an own row.
     - ``mult_cx`` (300 fF); ``driver_settle``; ``mult_ios`` (unmet, in
       ``signoff/pending``).
   * - C2
     - serious
     - A clamp that gives 2 uA into TRI below 0.70 V still conducts near
       0.75 V at 125 C and stalls the oscillator at ss_hot, Vset 0.02 V.
     - No clamp. The 2 uA recovery current is not required inside the rails;
       from 0 V TRI charges with the product current, and the folded output
       gives more only where its own stage runs out of headroom.
     - ``startup`` at Vset 0.02 V at every corner; ``mult_dc`` prints
       ``i_low_ua`` and ``i_high_ua`` 0.15 V from each rail.
