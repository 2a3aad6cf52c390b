Design review
=============

The plan was reviewed before any circuit was drawn, against the specification
and the plan alone. Each finding below is a failing case worked through by
hand, with its fix and the bench or row that now covers it. A second review of
the revised plan added C1 and C2. The first landed circuit was then reviewed from
its netlists and from the waveforms of a whole ``signoff run`` (D1 to D6), and
the changed multiplier was reviewed from the specification, these documents and
the new netlists alone, at the worst corners (V rows). The complete build with
its core drawn was reviewed from a whole run (E rows), and the revision of the plan that followed was reviewed before
it was built (S rows). The multiplier with constant folds was then reviewed from
the specification, these documents and its netlists alone, at the worst corners,
by simulation of the schematic (W rows). The lead resistor Rz was reviewed in the same way, from
the specification, these documents and the new netlists alone, with runs at the worst corners
(X rows). Y1 is a finding on the documents alone. Rows named here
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
     - ``mult_dc`` node table at every corner (row ``mult_headroom`` at every
       corner and crossing); ``linearity`` and ``freq_min`` at every corner.
   * - R2
     - fatal
     - ss_hot, Vset 0.02 V, one sample with 180 nA of output offset: the loop
       stalls or starts in 46 us; no Y offset was budgeted.
     - The mirror input carries a replica of the quad's constant total
       current, so the large pmos sources never carry the X step and can be
       long. Output offset and Y offset are own rows over 30 samples.
     - ``mult_ios`` and ``mult_yos`` (30 samples at tt, pending); ``duty``
       (30 samples at tt); ``startup_mismatch`` (30 samples at tt);
       ``make startup-ss-hot``, recorded in the design notes.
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
     - The frequency budget uses C_TRI of the whole node. With the core
       drawn, the MIM units went to 14.5 um (1.73 pF) because the extraction
       adds about 0.1 pF of plate fringe, and the quad to L 7.5 to restore the
       K of its 1.2 um fingers.
     - ``freq_min`` at every corner with mult and integ extracted: 2.31 MHz
       at ss_hot (``.ci/run`` of commit 8babb03).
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
     - ``model_agreement``, met at every corner (1.01% worst, ``.ci/run`` of
       commit 842d6e0); the model bench takes ``c_tri`` from the whole
       oscillator with TRI held (1.66 to 2.10 pF).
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
   * - D1
     - serious
     - Every corner: the mult output current took about 10 ns to reverse after
       an X edge (ss_cold, Vset 0.3 V: TRI flat at 1.062 V for 10 ns), a
       constant 23 ns in every period.
     - Cause confirmed in ``mult_step``: at ss_cold the B fold starved (IB of
       18.3 uA against 18.0 uA of source current), so node B sat at 0.62 V and
       slewed back by 0.65 V after each edge; elsewhere the nmos mirror set
       the lag. The sources now follow a replica of the YSN sum, which exceeds
       either drain sum and does not step, plus 2 uA; the nmos mirror runs at
       high overdrive. The suggested single-sided output against a DC sink was
       not taken: with K doubled, the sensitivity run puts its quad offset
       alone at about 88 nA sigma (M1 and M4 at twice the gm), plus the
       replica's, against 61 nA for the differential output.
     - ``mult_step`` (own row ``mult_reversal``, 1.4 ns, unmet and pending:
       3.2 to 6.9 ns); ``tri_pp``, ``linearity`` and ``freq_min``.
   * - D2
     - serious
     - tt, 30 samples: duty 55.7%, output offset -205 to +175 nA (sigma 110 nA)
       against 70 nA; a 3-sigma part stalls a half period at Vset 0.02 V and
       ss_hot.
     - The signal mirror moved to W/L 0.5 (53 nA sigma from 79 nA at the same
       speed), the sources to pfet_01v8 (67 nA from 73 nA), the Y follower
       sources to pfet_01v8 8/8 (Y offset 1.7 mV sigma from 3.75 mV). The
       quad sets a floor of 61 nA sigma inside the 300 fF of ``mult_cx``, so
       ``mult_ios`` stays unmet; ``duty`` is met.
     - ``duty`` (30 samples); ``mult_ios`` and ``mult_yos`` (30 samples,
       pending); own row ``startup_mismatch`` (30 samples at tt, Vset 0.02 V);
       ``make startup-ss-hot``, recorded in the design notes.
   * - D3
     - serious
     - ss_cold: mult headroom -110 mV and Y curvature -16% (linearity 24.7%);
       ff_hot: mirror cascode -2 mV.
     - The Y compression came from the shunt MS2, which could not sink 30 uA
       at 0.14 V of YSN and pulled FN up until MIF2 left saturation; it is
       3/1.5 now. The quad's overdrive holds without a tracking lift, because
       the follower cancels the quad's threshold. The cascode gates are biased
       by copies of one source unit, so they follow the fold currents.
     - ``mult_headroom`` at every corner and at the eight crossings; the Y
       curvature printed by ``mult_dc``; ``linearity``.
   * - D4
     - serious
     - ss_hot: 2.11 MHz against 2.2 MHz.
     - Removing the fold starvation and the slow mirror brought it over the
       limit. The 2.5 MHz aim was not reached: a smaller C_TRI would raise it,
       but the triangle at ss_cold already misses its 0.33 V limit by
       1.4 mV.
     - ``freq_min`` at every corner.
   * - D5
     - minor
     - ff_hot: off current 1.22 uA; supply sensitivity 3.17%; jitter estimate
       0.21% against the 0.1% stretch.
     - The off current came from the X levels, which floated up with EN low
       and turned on the unbiased quad. The level buffers got an enable header
       (pfet_01v8) and pull-downs on XH and XL. ``modes`` also measures the
       off current after a running oscillator is disabled.
     - ``idd_off`` at every corner; ``supply_sens``; ``jitter`` (stretch).
   * - D6
     - minor
     - The comparator's input offset was 8 to 13 mV sigma, which moves the
       triangle's centre.
     - A resized comparator (resistor loads, a 12/1 lvt pair and a second
       gain stage) reached 2.69 mV sigma inside the delay budgets, but its
       2.5 mV of kickback made the decision chatter at slow ramps (V7). The
       earlier comparator stays, at 12.9 mV sigma; a first stage with both a
       large pair and little kickback (a cascode) is open.
     - ``comp_offset`` (30 samples, no row); ``comp_delay`` at every corner
       and crossing.
   * - V1
     - serious
     - tt, Vset 0.3 V, TRI at 0.70 V: the nmos mirror (then 2/4 under a
       fixed 2 uA cascode bias) ran in triode at every corner, -148 mV at tt,
       because its fold current grows with I3 + I4.
     - VBN now comes from half a source unit into MB7, so it follows the
       mirror's current; the mirror is 2.5/4.
     - ``mult_headroom`` at every corner and crossing (mirror 67 mV or more).
   * - V2
     - serious
     - 1.62 V, TRI at 1.10 V: the sources kept 21 mV at ss_cold and MCA
       -5 mV at ss_hot; no single diode could place VBC for both.
     - VBC is the diode MB5 of the cascode's type and short length, fed by
       half a source unit through MB10 and MB4.
     - ``mult_headroom`` (57 mV or more at the corners, 53 mV or more at the
       crossings).
   * - V3
     - serious
     - tt, 30 samples of mult mismatch alone: one sample gave a duty of
       44.73% at Vset 0.15 V; output offset -209 to +174 nA.
     - Sources at 20/5 and the slower-gm nmos mirror cut the offset to about
       106 nA sigma (sensitivity run). Larger sources lower it further but
       load the fold nodes and slow the reversal; the quad's 61 nA floor stays.
     - ``duty`` (30 samples, signoff's own draw); ``mult_ios`` (pending).
   * - V4
     - serious
     - tt, 30 samples: Y offset -10.9 to +7.7 mV (sigma 4.3 mV), from the
       follower sources MIF1 and MIF2 (pfet_01v8_lvt 4/2).
     - MIF1, MIF2, MB3 and MB6 are pfet_01v8 8/8: 1.7 mV sigma.
     - ``mult_yos`` (30 samples).
   * - V5
     - serious
     - ff_hot and ss_hot, Vset 0.02 V, 1 us ramp, with mismatch: two of the
       samples tried started in 38 and 61 us, because the slow direction kept
       only 12 nA of the product current.
     - Follows from the output offset (V3); not fixed further. The 30-sample
       start-up at tt is an own row, and the 30-seed run at ss_hot is recorded
       by ``make startup-ss-hot`` with its result in the design notes.
     - ``startup_mismatch``; ``make startup-ss-hot``.
   * - V6
     - serious
     - Linearity over Vset 0.06 to 0.3 V at the cold corners: 9.1% at ss_cold
       and 7.6% at ff_cold; k at cold runs 2.3 times its ss_hot value, so the
       constant loop delay weighs more.
     - The Y curvature at ss_cold is now under 1% (wider shunt, tracking
       cascode biases). A k flat over temperature was not tried.
     - ``linearity`` at every corner.
   * - V7
     - serious
     - tt, ff_cold and ff_hot at Vset 0.06 V, and at 0.02 V: the resized
       comparator (2.7 mV offset) gave a double CLK edge at every top
       turnover; at ff_cold the oscillator read 3.29 MHz instead of 1.67 MHz.
       Its 2.5 mV of kickback exceeds the ramp's travel during its delay at
       slow slopes, so TRI is pushed back across SQ before SQ switches.
     - The resized comparator was withdrawn and the earlier one (0.3 mV of
       kickback, 12.9 mV offset sigma) kept; a 5 kOhm input resistor did not
       remove the double edge at ff_cold (2.20 MHz).
     - ``linearity`` at every corner, whose 0.06 V point counts the edges.
   * - V8
     - minor
     - mult draws 66 uA at tt and Vset 0.3 V against its 45 uA budget, because
       the eight source units follow I3 + I4.
     - The budget is moved from the unassigned 15 uA and from the comparator;
       the whole oscillator stays under its 150 uA limit.
     - ``idd``.
   * - E1
     - serious
     - ss_cold, Vset 0.3 V, core extracted: TRI peaked 6.1 ns after it
       crossed SQ, 16.5 mV over each level, and tri_pp read 0.3307 V against
       0.33 V; the stretch triangle missed at every corner but two.
     - The lead resistor Rz in series with the MIM (integ ``RAMP TRI VSS``),
       with mult and comp on RAMP, so the comparator trips Io Rz early.
     - ``tri_pp`` and ``tri_pp_stretch`` at every corner with the core
       extracted (0.3048 to 0.3076 V, stretch met at every corner); ``tri_pp_rc`` at the six passive crossings.
   * - E2
     - serious
     - tt, 30 samples, mult and integ extracted: duty 55.43% in sample 20;
       the multiplier's offset that keeps its sign with X (Ioo) was 110 nA
       sigma against 2.87 uA of product current.
     - The fold currents are kept constant across each edge: the quad's
       drain pairs swap between the fold nodes as X flips, the folds swap
       between the output and the mirror input, and the nmos mirror exchanges
       its devices. Ioo is then the quad alone, and the sources and the
       mirror change sign with the current. The routes were compared on the
       sensitivity split first (design notes, Offset routes).
     - ``duty`` (30 samples, extracted: 49.01 to 52.46%, sigma 0.84%); ``mult_ios`` (pending,
       113 nA worst).
   * - E3
     - serious
     - ss_hot, Vset 0.02 V, 30 seeds: three never oscillated and six more
       took 30.6 to 36.7 us.
     - The same change, with the sources at four times their area to cut
       the part that changes sign.
     - ``make startup-ss-hot`` (recorded on commit 2a2c754: 25 of 30 seeds within 29.7 us, one at 31.0 us, four with three edges or fewer in 48 us, against nine over 30 us before; with Rz on eb60863: 24 within 28.2 us, three at 31.1 to 35.1 us, three with three edges or fewer); ``mult_e`` at ss_hot;
       ``startup_mismatch`` at tt.
   * - E4
     - minor
     - comp's 12.9 mV offset sigma moves the triangle's centre, the
       controller's PWM offset.
     - Not changed: the kick on RAMP that the low-kick pair or input
       followers would cure stays within its limit, so comp was left as it
       is; the 3 mV resize was not retried against the new kick row.
     - open (design notes, integ, Kickback on RAMP).
   * - S1
     - serious
     - Rz C sized to the whole loop delay (2.7 kOhm at tt) would leave each peak
       short by S tau_B, 0.286 V at tt.
     - Rz C_T is sized to the crossing-to-peak delay at tt, 2.24 ns by
       ``measure::peak_delays`` on the uncompensated triangle, so Rz is
       1.17 kOhm. The design notes table the lead against t_c at the five
       corners and six passive crossings.
     - ``tri_pp`` and ``tri_pp_stretch``; ``tri_pp_rc``, ``integ_lead`` and
       ``peak_delay_top``/``_bottom`` in ``signoff/crossings.toml``.
   * - S2
     - serious
     - Vset 0.02 V, ss_hot: the ramp moves 0.36 mV during the comparator's
       delay, while a fast kick on RAMP behind Rz could reach several mV.
     - comp's kick is measured with INN driven through integ, from each
       crossing until SQ switches, at 0.1 mV/ns; its limit, 0.3 mV, is the
       ramp's travel during the comparator's own delay at ss_hot and
       Vset 0.02 V. The kick met it, so no cure was fitted.
     - ``comp_kick`` (0.035 to 0.139 mV) at the twelve crossings; own row ``clk_edges``
       at Vset 0.02 V at every corner (exactly one edge).
   * - S3
     - serious
     - Sources and mirror at eight times their area for 70 nA would slow the
       mirror's lag to 15 to 20 ns.
     - Area only where the current is constant: the sources grew to 40/10
       because they now carry DC; the mirror, which still carries half of
       each step, stays at 2.5/4.
     - ``mult_step`` (10 to 90% and charge-weighted delay, design notes);
       ``linearity`` at ff_cold.
   * - S4
     - serious
     - ss_hot, Vset 0.02 V: a mismatch e that changes sign with the current
       adds to the magnitude of Io in both halves; e = -135 nA gives 95 nA in
       both halves and a start-up of about 32 us.
     - e is printed by ``mult_dc`` beside Ioo, and the own row ``mult_e`` holds
       it at ss_hot to 80 nA, derived from two periods within the time left
       of the 30 us start-up with 70 nA of Ioo.
     - ``mult_e`` (30 samples at ss_hot, 96 nA, pending worst); ``make
       startup-ss-hot``.
   * - S5
     - fatal if built so
     - Swapping the source groups by switching only the folded cascodes while
       X still flips cancels the reversal, and nothing oscillates.
     - The drain pairs swap with the routes at every edge, from the same
       phase, so A and B carry constant currents and the output still
       reverses.
     - ``function`` and ``function_tt`` at every corner; ``mult_step``;
       ``mult_headroom``.
   * - S6
     - minor
     - 2 Io Rz at each reversal takes RAMP to about 1.07 V at ss_cold.
     - osc prints RAMP's extremes and their 1 ns mean; the headroom bench
       holds mult's output at 0.70 and 1.10 V, which covers the mean at every
       corner. The route switches' spike above it comes while they are open.
     - ``mult_headroom``; osc's ramp figures (design notes, RAMP).
   * - S7
     - minor
     - A 200 fF user load on TRI moves the zero by about 5%.
     - The TRI load is a bench parameter, and ``make tri-load`` runs osc at
       0 to 300 fF at the corners that bind; the datasheet states 0 to
       200 fF.
     - ``make tri-load`` (recorded); datasheet conditions.
   * - S8
     - minor
     - Rz's noise adds about 0.04% of period jitter at 2 MHz.
     - Rz on the comparator's input in the jitter bench makes its own noise
       (X3), and the bench prints its 4kTR share.
     - ``jitter`` (Rz's 4kTR share 129 ps rms at tt; 0.180 to 0.277%, stretch missed).
   * - S9
     - minor
     - A narrow res_high_po Rz has about 4% sigma from its contacts.
     - Rz is 2.85 um wide: 0.8% sigma from the body and 0.2% from the one
       end contact of 130 ohm, with a dummy on each side in the layout.
     - integ's schematic and ``layout/integ.tcl``; ``integ_lead`` at the
       crossings.
   * - S10
     - minor
     - A model without Rz misses model_agreement by about 4 Rz C_T / T.
     - The model gains RAMP, rz and c_ramp; the model bench takes rz from
       integ alone and splits the node into c_tri and c_ramp.
     - ``model_agreement`` (0.72 to 1.18%).
   * - S11
     - minor
     - The exchange's switch charge: a net charge moves the duty by about 1%
       for 11 fC, and opposite charges grow the triangle by 1 mV a fC.
     - The switches come in complementary pairs driven by one phase, so the
       charge is the same at both edges with OUT held (8 to 16 fC out of OUT,
       ``mult_step`` at Vset 0). In the oscillator it depends on TRI - NB,
       so it falls mostly at the top turnover, where it cuts the overshoot.
     - ``duty`` over 30 samples; ``tri_pp`` at every corner.
   * - W1
     - serious
     - Schematic, every corner: SN led S by one inverter, so at one edge every
       pmos route switch was on while every nmos switch was off, and at the
       other the reverse. OUT was tied to NB, the quad drains floated, the
       output current spiked to about 85 uA, and with route switches of
       12/0.35 and 8/0.15 tri_pp reached 0.3291 V at ff_cold and 0.3282 V
       at ss_cold.
     - A non-overlapping phase generator: the route switches break before
       they make and the drain switches make before they break. The route
       switches went down to 8/0.35 and 4/0.15.
     - ``tri_pp`` at every corner (0.3284 V at ss_cold extracted, met); ``mult_step`` at Vset 0
       (charge per edge, design notes).
   * - W2
     - serious
     - ss_cold: the drain switches get 0.74 V of gate drive against a
       threshold of 0.785 V, so they run in weak inversion with 0.33 to
       0.53 V across them; the quad's margin fell from 419 to 93 mV at ss_hot
       on the reviewer's bench and went negative while the drains floated at
       each edge.
     - The drains no longer float (W1). pmos drain switches were not taken:
       the quad keeps 169 mV or more at every corner on ``mult_headroom``,
       and the least device of the cell is elsewhere.
     - ``mult_headroom`` at every corner and crossing.
   * - W3
     - serious
     - Step response: half of the reversal is not instant (1.0 to 2.1 ns to
       50%), the mirror half settles with 3.5 to 5.3 ns against 1.9 to
       2.8 ns before, and a first-crossing 10 to 90% time reads 0.04 to
       0.56 ns, which would print ``mult_reversal`` as met.
     - ``measure.tcl step`` takes the last 90% crossing and prints the
       charge-weighted delay of each edge beside it.
     - ``mult_step`` (``mult_reversal`` pending, 5.9 to 10.9 ns extracted, charge-weighted 2.9 to 4.6 ns); unit tests of
       ``measure::reversal``.
   * - W4
     - serious
     - e now includes the sources and the mirror: 75 nA sigma at tt by the
       sensitivity method, 3.9 mV of Vset sigma against the 3 mV Y offset
       budget.
     - No change to the circuit. e is printed and held at ss_hot by
       ``mult_e``; ``mult_yos`` includes it and stays pending. The mirror
       could take more area only by slowing the half of the step it carries
       (S3).
     - ``mult_e``; ``mult_yos``; ``make startup-ss-hot``.
   * - W5
     - serious
     - One of A2, B2 and one of N0, N1 always hang on OUT, so mult's output
       capacitance rose from 15 to 98 fF and ss_hot ran 1.9% slower on the
       schematic, about 2.27 MHz once scaled to the extracted figure.
     - Smaller route switches (W1); the layout keeps A2, B2, N0 and N1 to
       adjacent devices.
     - ``freq_min`` at ss_hot with mult extracted (2.28 MHz at ss_hot extracted).
   * - W6
     - minor
     - With Vset at 0 and OUT ramped as in the oscillator, the top edge took
       20 to 30 fC from OUT and the bottom one -5 to 4 fC; duty at tt read
       50.48% at Vset 0.15 V and 51.12% at 0.06 V.
     - As W1: with OUT held the charge is now the same at both edges. It
       still follows TRI - NB, so the top edge takes more in the oscillator.
     - ``duty`` over 30 samples; ``mult_step`` at Vset 0.
   * - W7
     - minor
     - ff_hot, EN low: 641 nA, of which 602 nA leaked through the phase
       inverter's pmos (4/0.15) with the supply across it.
     - The output inverters' pmos are 0.25 um long.
     - ``idd_off`` at every corner (0.28 uA worst at ff_hot).
   * - W8
     - minor
     - The quoted Ioo (59 nA, 30 samples) is below the quad's own 62 nA by
       the sensitivity method. With CK held at a rail the output still
       reverses, but Ioo returns to 91.5 nA, and only the 30-sample duty run
       would see it.
     - Ioo is quoted from the 30-sample run beside the quad's sensitivity
       figure. A CK held at a rail is not caught by any row; no fault is
       planted for it, because no row would catch it reliably.
     - open.
   * - X1
     - serious
     - ff_cold, Vset 0.3 V: osc read two CLK edges in one period of 41,
       extracted and on the schematic, with SQ 37 to 49 mV the wrong way at
       that edge; the same decks with gear gave one edge a period.
     - The oscillator benches and the model bench's transistor runs integrate
       with gear; clk_edges covers Vset 0.3 V as well as 0.02 V.
     - ``clk_edges`` at Vset 0.02 and 0.3 V at every corner.
   * - X2
     - minor
     - The route switches' charge now lands on RAMP (0.13 pF) and dips it by
       37 to 100 mV for about 0.3 ns after the top edge; the least RAMP - SQ
       margin after a top edge fell from 23.6 to 13.8 mV at ff_cold
       (extracted, gear), and 9.1 mV on the schematic.
     - Not changed. The margin stays positive at every corner and crossing
       that was run; the cures would be charge-cancelling dummies on the
       route switches or part of the MIM on RAMP with Rz re-sized.
     - ``clk_edges`` at Vset 0.3 V; no row bounds the margin itself (open).
   * - X3
     - minor
     - res_high_po makes its noise with the models that the benches load, so
       the 4kTR term that the jitter bench added counted Rz twice; the notes
       quoted Rz's make-up from the kit's other model file.
     - The bench keeps the device's noise and prints the 4kTR share apart;
       the notes take Rz's head, body and mismatch from the loaded model.
     - ``jitter``; design notes, integ.
   * - X4
     - serious
     - The datasheet, model manual and sweep record still described the
       circuit before Rz, and the TRI load range was not stated.
     - Documents brought to the run with Rz; the datasheet states 0 to 200 fF
       from ``make tri-load``.
     - README, datasheet, model manual and sweep record name their run.
   * - X5
     - minor
     - The model's triangle is 4.4 to 5.3 mV short of the transistors', all
       at the top turnover, and the closed form for f in the model manual
       leaves out the switch charge (5.43 against 5.57 MHz at ss_cold).
     - Stated in the model manual; the model bench judges frequency only.
     - ``model_agreement``; open for the triangle.
   * - Y1
     - minor
     - The datasheet implied ``freq_min`` and ``supply_sens`` over mismatch,
       one rail for a negative Vset and no EN-low window, and quoted older
       model figures.
     - Stated in the datasheet and model manual.
     - No row over mismatch (open).
