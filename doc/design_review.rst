Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second
reading of the plan added the last two rows. The table keeps each failing case, how
much it mattered, what was changed, and the test or run that now covers it. Figures in
the last column are schematic simulations at the corner named, made with
``signoff sim`` or ``signoff run`` on ``signoff/nartune.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Amplitude taken as 1.27 x Itail x Rp. At ss_hot, code 15, VTUNE 0.3 V an
       NMOS-only core gives (2/pi) x Itail x Rp, about 0.29 V with 3.5 mA, below the
       300 mV of the start-up row.
     - blocks the start-up row
     - Tail raised. The swarm set it to 5.7 mA (mirror 57:1) with a 160 um pair.
     - ``startup`` at ss_hot, code 15, 0.3 V reaches 300 mV in 10.1 ns. ``range`` prints
       the least amplitude of the 16 codes (``amp_min_mv``), 486 mV at ss_hot.
   * - R2. Frequency plan did not add up. Fifteen 73 fF steps plus a six-step fine range
       do not fit 2.05 to 2.80 GHz, so code 0 had 18 MHz above 0.6 V.
     - blocks calibration
     - Plan derived from the step and fine range, 2.4 GHz between codes 5 and 6, each
       half window at least 2.5 steps.
     - ``range`` prints both half-window spans in band steps at every corner
       (``lower_half_steps``, ``upper_half_steps``), and the rows ``fine_range``,
       ``band_overlap`` and ``calibration``.
   * - R3. Varactor gates on the tank at VDD move the middle of the C-V curve by -0.22 V
       at ss_cold and +0.12 V at ff_cold, which leaves the 0.6 to 0.9 V half with about
       40 MHz.
     - risks calibration and drift
     - Gates AC-coupled through cap_cmim and biased through 500 kOhm of rhigh from a
       threshold replica on rppd.
     - Half-window spans of ``range`` at every corner, the ``drift`` row and the
       ``pushing_stretch`` row.
   * - R4. With EN grounding the mirror gate, the tail takes 13 to 48 ns to turn on at
       ss_cold, about 60 ns to 300 mV in all.
     - risks the start-up row
     - The mirror gate stays biased and EN switches a series NMOS. The bench starts from
       the DC state with EN low and a seeded ``trrandom`` kick sized from ``.noise``.
     - ``startup`` prints ``t_tail_ns``, the time to 90% of the supply-current step,
       0.06 ns at tt and 0.07 ns at ss_hot.
   * - R5. Off bank plates held at VDD peak near 1.9 V at ff_cold, code 0, against the
       1.6 V limit of the thin-oxide devices.
     - costs reliability margin
     - Off plates held at VDD/2 from one shared divider. Since G1 below, each plate has its
       own divider to 0.6 VDD.
     - ``make stress`` at ff_cold, codes 0 and 15, VTUNE 0.3 and 0.9 V, extracted: the
       bank's devices stay at or below 1.440 V with the plate dividers. The pair is over at
       1.625 V (``signoff/pending``).
   * - R6. (a) A search that rejects every trial ends at code 0 without counting it.
       (b) A counter cleared only by DIV8 edges reads its last count after DIV8 stops,
       and the search walks to code 15.
     - risks the logic and calibration
     - The counts of c and c + 1 are kept from the trials, a fifth window counts code 0
       only when the search ends there, and the counter is cleared from the reference
       domain before each window.
     - Icarus cases ``code0_answer``, ``code1_after_fifth``, ``div_stops_kept``,
       ``div_stops_rejected`` and ``div_stops_later`` of ``tb/nartune_cal_tb.sv``, run by
       the ``logic`` bench and by pytest. All pass.
   * - R7. The bench table summed wrongly, one ``cal`` run was about 6,000 periods, and
       looser integration would slow the tank by (2 pi/N)^2/12.
     - costs CI time and agreement
     - Every frequency bench limits its step to a sixtieth of a period, and ``drift``
       applies the search rule to transistor frequencies in place of a second
       co-simulation.
     - The timed 100 ns run of the whole IP: 0.64 s per simulated ns with gear and
       ``reltol=1e-3`` (``doc/sizing.rst``). A whole ``signoff run`` then took
       243 CPU minutes and 34.5 minutes on 8 cores, over the plan's 200 CPU minutes
       and the 30 minutes CI aims at, and stands on the pending list.
   * - A1. A 12.4 pF coupling capacitor on 500 kOhm charges in microseconds, so at power
       up the varactor gates are still low when the search runs and it picks a band
       several codes off.
     - blocks calibration at power-up
     - A small PMOS across each bias resistor, gated by EN, holds the gates at VB while
       the core is disabled. It opens when EN rises.
     - ``cal`` starts with IREF off and the gates discharged, and the project's own row
       ``gate_precharge`` holds the gate within 20 mV of VB when EN rises, at every
       corner.
   * - A2. The first window opened 40 ns after start, before VTUNE reached 0.6 V and
       before DIV8 ran, so a typical part could end at code 2 or 3.
     - blocks calibration in a PLL
     - A ``ready`` input, synchronised by two flops, holds off the first window until
       the PLL reports VTUNE settled and DIV8 running.
     - ``cal`` starts with VTUNE at 0 V and asserts ``ready`` 80 ns after ``start``.
       The Icarus case ``ready_late`` holds ``ready`` low for 1.5 us and checks that no
       window opens before it. A variant of ``cal`` with VTUNE starting at VDD was run
       once at tt, outside CI. It and the plain ``cal`` were both run with EN 300 ns
       after IREF, before the precharge time was fixed, and both chose the same code
       with margins of 70 and 67 MHz, so the starting VTUNE did not change the search.

Review of the first cut
-----------------------

The landed schematics were simulated with copies of the benches, and one reader who had no
part in the design worked cases through the netlists. The varactor bias was then redesigned,
and that plan went to two further readers in turn, each without a part in it. Their findings
are the rows V1 to V13. Figures in the last column are schematic simulations made with
``signoff sim`` or ``signoff run`` on ``signoff/nartune.toml`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1. The EN-gated PMOS precharge switches on the varactor gates conducted on the
       gate's positive peaks. At ff_cold, code 0, VTUNE 0.9 V the gate fell 174 mV in 400 ns
       and the tank rose 41 MHz.
     - risks calibration and drift
     - The switches left the gate nodes. Each gate now carries only its coupling capacitor,
       the varactor gate and a 4 kOhm rppd (Ra) to node X, which is held near AC ground by
       2 pF, so the reset switch on X sees a few mV of RF.
     - Row ``gate_shift`` (``gate_shift``), 4.2 mV at ff_cold against 10, read where the
       gate's drift at two offsets falls to zero.
   * - F2. A VTUNE step at ``hold`` displaced the gates by 58 mV for microseconds while the
       search counted.
     - risks calibration
     - The reset switch is closed while ``hold`` is high, which shares the displacement with
       a 120 pF reservoir on VB within about 55 ns. The PLL must raise ``ready`` at least
       150 ns after ``hold``.
     - Rows ``window_offset_from_zero`` (``cal``) and ``window_offset_from_vdd``
       (``bias``), at most 10 mV. At tt: 1.0 mV and 4.0 mV.
   * - F3. The PMOS copy feeding the replica had 87 to 142 mV across it, so VB followed VDD.
     - risks calibration, pushing
     - Copy cut to 25 uA through wide, long PMOS devices in weak inversion, and the
       replica's source lowered to about 0.5 V. An inversion-mode NMOS varactor cannot hold
       its C-V middle at 0.6 V and keep 100 mV of headroom at 1.08 V (its gate would need
       1.03 V at ss_cold), so the middle now sits near 0.5 V at every corner.
     - Row ``bias_margin`` (``bias``), at least 100 mV: 150 mV at tt. Pushing at tt fell
       from 309 to 64 MHz/V.
   * - F4. VTUNE was decoupled only by the benches.
     - risks calibration, pushing
     - 50 Ohm of rppd and 20 pF of cap_cmim inside the varactor cell, a pole near 160 MHz.
       Every bench drives VTUNE through a loop filter (100 Ohm, 2 pF, 10 kOhm with 20 pF).
     - Every bench (``benches/supply.inc``).
   * - F5. Gear integration at 7 ps read frequencies 0.3 to 0.6% low.
     - costs margin, agreement
     - Trapezoidal integration at a fixed 10 or 12 ps step with the exact correction
       f = tan(pi f' h) / (pi h). In ``cal`` the reference period is stretched by the same
       factor (``doc/sizing.rst``).
     - A whole-IP run at code 0, 0.9 V: 2728.75 MHz at 10 ps corrects to 2735.45 MHz
       against 2735.75 MHz at a 0.5 ps step, 0.01%.
   * - F6. ``drift`` took only the lower of the two counts that DIV8's phase allows.
     - costs margin
     - ``nartune.search.reachable_codes`` follows every reading, and ``drift`` and the
       ``range`` post script judge every code the search can end on.
     - Rows ``drift`` and ``search_margin``; pytest cases against a brute-force search.
   * - F7. CI took 224 CPU minutes.
     - blocks landing on 2 cores
     - Start from the precharged DC state, early stop in ``startup``, larger corrected step,
       shared plate-bias inverters in the bank (29% less time a simulated ns).
     - ``doc/sizing.rst``. With the drawn blocks' fingers joined after extraction, the
       whole ``.ci/run`` on a clean clone took 24.5 to 29.3 minutes and 136 to 161.5 user
       CPU minutes on 8 cores. ``make test``, timed on its own in the run of 24f6655, took
       23.2 minutes and 129.4 CPU minutes, inside the 160.
   * - F8. 1.74 V peak differential at ff_cold.
     - costs reliability margin
     - ``make stress`` prints the largest VGS, VGD and VDS of every device.
     - ``doc/design_notes.rst``. On the extracted blocks the pair reaches 1.625 V at
       code 0, 0.9 V (1.681 V before the plate dividers), over the kit's 1.6 V, and stays in ``signoff/pending`` with its
       cure, an amplitude limit.
   * - F9. The buffer did not divide from 0.4 V at ss_cold.
     - risks start-up and calibration
     - Buffer resized (``cells/buffer.spice``).
     - Row ``buffer_division`` (``buffer``) at 2.0 and 3.0 GHz from 0.35 V.
   * - V1. With the middle at 0.43 V the upper half window starves.
     - blocks calibration
     - Middle raised to about 0.5 V, the most that 100 mV of headroom allows.
     - ``range`` prints ``upper_half_steps``: 2.21 at tt and 1.58 at ss_hot with the
       10.5 um bank (``signoff/pending``, ``half_window``).
   * - V2. VB is about 18 kOhm, so the gates settle with 0.73 us through it.
     - blocks the window rows
     - 120 pF reservoir on VB.
     - Window rows above.
   * - V3. Precharge takes 11.5 to 14.6 us.
     - blocks the precharge row
     - EN must rise at least 20 us after IREF.
     - Row ``gate_precharge`` (``precharge``): 0.8 mV at tt.
   * - V4. The "2% drop" margin definition measured output conductance, and a slope taken
       at the corner's own supply hides a knee that has already begun.
     - risks the margin row
     - The trend line is taken 0.2 V above the corner's supply.
     - Row ``bias_margin``.
   * - V5. Gate tunnelling current through Rb shifts the gate by 14 to 21 mV at ff_cold,
       VTUNE 0.3 V (quasi-static estimate), 44 to 54 mV at the ff, 1.32 V, -40 C, wcs
       crossing.
     - blocks the shift row there
     - None needed at the corners. The quasi-static estimate overstated it: read at steady
       state, the shift is at most 4.7 mV, at ff_cold (CI run of 24f6655). VTUNE 0.3 V and the
       crossings were not run with the new bench.
     - Row ``gate_shift`` (``gate_shift``).
   * - V6. At the ff, 1.08 V, 125 C, bcs crossing the upper half of codes 9 to 15 spans
       1.8 to 2.4 steps, and 2.2 to 2.3 at ss, 1.08 V, -40 C, bcs, because rppd and the
       mirror move the replica's source by 156 mV across the crossings.
     - risks calibration at the crossings
     - None yet. A source set by a resistor ratio rather than an absolute rppd is the cure.
     - ``signoff/pending`` (``corner_crossings``).
   * - V7. The thin-oxide reservoir leaks up to 1.65 uA and lowers the middle by up to
       31 mV.
     - costs margin
     - Taken into the middle's target.
     - ``bias`` prints ``middle_v``.
   * - V8. The accumulation varicap of the kit (sg13_hv_svaricap) was considered for a
       middle near 0.6 V with the gate at mid-supply: its Q is about 3 at 2.4 GHz.
     - would block the tank's Q
     - Not used; the specification's inversion-mode pair stays.
     - A C-V run of one 9.74 x 0.8 um x 10 device at tt.

Review of the drawn core
------------------------

The drawn and extracted design was read again, one reader with no part in it worked cases
through its netlists, and the cases were run outside CI. The review found five faults that
the benches could not see, because they started from settled DC states or read an offset
against a reference that had itself moved. Each fault is a row G1 to G5 below. Figures in
the last column come from the whole ``.ci/run`` named in ``README.md`` unless the row says
otherwise, with the core, bank and varactor extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1. After bit 3 turned off, the bank's off plates sat at -88 mV 50 ns later and
       -39 mV after 2 us at ss_cold, against 0.54 V. The bit's 1 um PMOS passed VMID with only
       VMID as gate drive. At a 1.0 V swing the off switch's junctions forward-biased, and
       the bank read 14 to 20 fF high in the window after a rejected trial.
     - risks calibration and the lock
     - VMID and its pass devices are gone. Each plate has its own rhigh divider, 50 kOhm to
       VSS and 33 kOhm to the bit's node, which an 8 um PMOS pulls to VDD while the bit is
       off. The off plate sits at 0.6 VDD behind 20 kOhm (7.5 ns at ss_cold), because at
       VDD/2 a settled plate still dipped to -77.5 mV at the ss_cold swing. It settles
       within the two reference cycles that the search already waits, so the RTL is
       unchanged. The bank was redrawn with labelled plates.
     - Row ``bank_settle`` (``bank_settle``), at most 10 mV at every corner: the extracted
       bank at the corner's largest swing, code 8 to 4 through the kit's band drivers, bit
       3's plates against a run that starts settled at code 4: 3.2 mV at ss_cold, 0.02 to
       0.38 mV elsewhere, and at most 2.8 mV at the crossings. The ``unit_step`` row,
       ``range``, ``current``, ``make stress`` and the crossings were rerun on the new bank
       (``doc/design_notes.rst``).
   * - G2. ``pushing`` compared settled operating points, where VB holds the gates. With the
       tank running, a 60 mV VDD step moved the frequency by -282 MHz/V at tt and
       -379 MHz/V at ss_hot, against the bench's 64 and 126 MHz/V.
     - costs the pushing stretch
     - None in the circuit yet. The bench prints static pushing and the frequency step
       across a 5% VDD step with the tank running (both edges), and its figure is the worse.
       The cure is a regulated supply for the centre tap and the bias branch.
     - Row ``pushing_stretch`` (stretch): static 70 to 111 MHz/V, with the tank running 313
       to 427 MHz/V, missed and in ``signoff/pending``. The datasheet gives both figures.
   * - G3. ``gate_shift`` left out VTUNE 0.3 V, where gate tunnelling through Ra and Rb
       (504 kOhm) shifted the gates by -16.5 mV at ff_cold.
     - risks the shift row and the lock
     - The bench has the third case. The bias network became coupling 33 pF, Ra 2 kOhm,
       Rb 180 kOhm and 3 pF on X, which holds both the shift and the bias noise. A large
       capacitor on X was tried first and failed the noise, because Ra's own noise then
       reaches the gate.
     - Rows ``gate_shift`` (code 0 at 0.3, 0.6 and 0.9 V) and the new ``bias_noise``
       (at most -125 dBc/Hz at 1 MHz, an estimate from ``.noise`` with the large-signal gate
       gain), at every corner: at most 1.22 mV (ff_cold, 0.3 V) and -127.7 dBc/Hz (ff_cold).
       ``make settle`` followed the gates for 8 us at ff_cold, code 0, 0.3 V (design of
       41fee0f): 3.64 mV from VB at 8 us, still closing with a time constant near 6 us, as
       ``gate_shift``'s 5.9 us, and heading for about 2.5 mV against the bench's 1.22 mV
       (design notes). Both rows miss at one crossing each (``signoff/pending``,
       ``corner_crossings``).
   * - G4. The first-window offset was read against a VB that the VTUNE step at ``hold`` had
       displaced by about 9 mV, so ``cal`` read 0.5 to 1.7 mV where the gates sat 9.4 to
       10.5 mV from their settled bias.
     - a row that measured the wrong thing
     - Both rows now read the gate against VB before ``hold``, with the tank running. No
       circuit change was needed.
     - Rows ``window_offset_from_vdd`` (``bias``) and ``window_offset_from_zero``
       (``cal``), at most 10 mV at every corner: 2.6 mV at tt and 6.3 mV at ff_cold.
   * - G5. The IP's own 23 pF on VTUNE made the benches' loop filter (C2 = 2 pF, C1 = 20 pF)
       give at most 17 degrees of phase lead.
     - risks the PLL's stability
     - The benches' filter counts the IP's capacitance in C2 and has C1 = 250 pF and
       R1 = 2.2 kOhm (about 56 degrees at a 1 MHz crossing). The PLL's forcing precharges C1,
       so the VTUNE step at ``hold`` settles before the first window.
     - ``benches/supply.inc``. The datasheet's VTUNE section gives the pin model and the
       tuning-gain doublet from ``make vtune`` at tt: about 23 pF behind 51 Ohm, and a
       doublet near 18 kHz above which Kv is 0.96 to 0.99 of its settled value.
   * - The design notes kept a merge marker and a table spliced into another section.
     - costs the documents
     - Mended.
     - ``make test`` renders every document under ``doc/`` with docutils and fails on any
       warning.

Review of the model, the flow and the curves
--------------------------------------------

Building the model, the logic bench around it, the flow and the datasheet's curves read the
benches' outputs in new ways, and four more faults showed. None of them is in the circuit.
Figures come from the whole ``.ci/run`` named in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1. ``cal`` read the band code 1 ns before ``done`` rose, but the final code reaches
       the pins on the same edge as ``done``, so it read the last trial. At tt the search
       kept code 6 and the bench measured code 7 (36.6 MHz of margin where 86 MHz were
       there).
     - a row that measured the wrong thing
     - The bench runs 2.5 ns past ``done`` and reads the code 2 ns after it.
     - Rows ``function_typ`` and ``calibration``: code 6 at tt with 85.3 MHz, at least
       58.5 MHz at every corner. The logic bench's model cases and the ``range`` bench's
       search-rule margin agree on the codes within one step.
   * - H2. At ss_hot, code 15, DIV8 rose 3.1 ns after EN from the prescaler's own settling,
       with the tank at a few mV, and ``startup_chain`` took that edge.
     - a row that measured the wrong thing
     - The first DIV8 edge counts only after the tank has reached 300 mV.
     - Row ``startup_chain``: 29.8 ns at ss_hot, code 15, 0.3 V.
   * - H3. ``nartune_cal`` has no synchroniser on the release of ``rst_n``. An asynchronous
       release near a clk_ref edge can leave the sequencer's flip-flops in different states.
     - risks the search after reset
     - None in the logic. The release must be synchronous to clk_ref, which the PLL's
       controller provides, and the datasheet says so.
     - The flow times the release (recovery and removal) with a 4 ns input budget. The logic
       bench asserts ``rst_n`` during a window and checks every output.
   * - H4. The agreement row holds the model to the whole IP at VTUNE 0.6 V only, while the
       logic bench uses the model's 0.3 and 0.9 V frequencies for its margin.
     - weakens a check
     - None in CI, to keep its CPU time. The ``range`` points at 0.3 and 0.9 V of the same run
       were compared with the model of each corner.
     - Up to 1.15% (ss_hot, code 15, 0.3 V) against the 1.5% allowed (run of 18dbdd8). ``tuning.png`` shows
       the model's lines through the ``range`` points.

Review of the model, the flow and the repaired bias, and of the amplitude-loop plan
-----------------------------------------------------------------------------------

A further reader worked cases through the landed design's netlists and model (J rows), and
another through the plan of the amplitude loop before it was built (K rows); L1 came from
reading the documents against a run, and L2 from a check of the kit's rules that the
sign-off does not show. J3 and J4 are not built yet and stand in
``signoff/pending`` (``review_J3``, ``review_J4``), not in this table. Figures come from the
whole ``.ci/run`` named in ``README.md`` unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1. VB's 25 uA copy in the core was 2 um by 0.5 um, about 3.9 mV of threshold sigma.
       Eight samples of ``precharge`` at ss_hot spread the gate error from 7.96 to 9.64 mV
       against 10, and a 3-sigma copy error cut the upper half window at ss_hot from 1.67 to
       1.04 band steps.
     - risks the precharge row and the half window
     - The copy is three 11.8 um by 0.5 um devices in series (17.7 um2), on a reference diode of
       the tail's length, still 24.8 uA at tt. It stays on the fixed reference, never on a
       switched segment.
     - ``precharge`` at every corner and with 8 samples at ss_hot, read at 90 us when EN may
       rise: 0.027 mV worst against 10. ``range`` with 8 samples at ss_hot once outside CI
       (``doc/design_notes.rst``): upper half window 1.79 to 2.07 band steps, VB's sigma
       9.9 mV, about as before, so the half window stays listed.
   * - J2. The tail's noise current was 0.40 nA/rtHz at 1 MHz at tt, most of it the reference
       diode's multiplied by 57, and a 57 uA tail step moved the frequency by 0.98 MHz, so the
       term was about -106 dBc/Hz at 1 MHz, past the -108 of the phase-noise row.
     - the phase-noise row likely missed
     - The mirror gates sit behind 100 kOhm of rhigh and 113 pF of MOS capacitance (corner near
       14 kHz). The tail noise at 1 MHz fell from 400 to 58.7 pA/rtHz at tt, schematic.
     - Rows ``tail_noise``, 58.5 pA/rtHz at 1 MHz against 66.7 (derived from the measured
       sensitivity so that the term lies 10 dB under -108 dBc/Hz), and ``tail_noise_term``,
       -121.0 dBc/Hz against -118, at tt. The model's own tail term is the next piece of work.
   * - J5. The flow's synthesis hung in the first ABC pass under ``env -i`` (3 of 3), so two
       clean-clone ``.ci/run`` s failed on the ``flow`` bench's 20 minutes.
     - blocks CI
     - Cause found: with TERM unset ABC's readline takes 80 columns and scrolls the long
       ``source`` line of Yosys's ABC script sideways, and Yosys never finishes reading it
       (``doc/design_notes.rst``). ``flow/run.py`` sets ``COLUMNS=4096`` and runs synthesis
       alone first with a 60 s limit and stdin from ``/dev/null``.
     - The ``flow`` bench passed twice under the ``env -i`` command, and in the clean-clone
       ``.ci/run`` that CI starts the same way. A copy without the ``COLUMNS`` line stopped
       after 60 s with its reason.
   * - K1. The trip point spread 0.875 to 1.151 of nominal from rppd and the follower's gain
       alone, and a 4-bit tail's 11% step took the swing ratio past a 0.70 to 1.00 V window.
     - breaks the swing window at ss_hot and ff_cold
     - A 5-bit tail (step 0.16 mA, 4.8% of the least searched current at ff_cold), rppd named
       for the threshold, followers of 7.2 um2, a replica at three times their current density
       and at the tank's own mean, and the rounding rule stated: a bit is kept while the swing
       stays under the threshold.
     - ``ampsearch`` at every corner and over 8 samples at tt, 0.841 to 0.931 V at the corners
       and 0.846 to 0.962 V over the samples, against 0.69 to 0.99. The budget's parts by run: rppd 0.943 to 1.073 of tt, detector gain -1.3 to
       +2.7%, mismatch about 2.4% sigma (``trip_mismatch`` in ``signoff/pending``), one step
       4.5% at ff_cold. At the crossing ff 1.32 V -40 C with slow passives the trip follows
       rppd and the swing reaches 1.40 V (``corner_crossings`` in ``signoff/pending``).
   * - K2. A switched tail segment lifts its mirror drain by 0.4 to 0.7 V when it turns on and
       kicks the filtered mirror gate, so the tail ran 8 to 11% high for microseconds.
     - breaks the swing window and the 1.6 V rule at a mode change
     - EN steers the selected tail between the pair and a dump node through one pair of switches
       after a shared node, so enabling the core moves no mirror drain. Steering every segment
       as planned made the core draw its whole 8 mA at any code (10.4 mA from the IP at tt), so
       a segment whose bit is low is open, and its turn-on kick is held down by the 113 pF on the
       filtered gate, as the review's second option allows.
     - Row ``tail_settle`` at every corner, EN and the search's path from the reset code,
       each read 20 ns after its step and in the first band window: 0.66% worst against 1%.
   * - K3. No reset code serves both ends: 5.7 mA gives 1.625 V on the pair at ff_cold, code 0,
       0.9 V, and 4.9 mA leaves the pair's negative conductance at 1.36 to 1.43 times the loss at
       ss_hot against the core row's 2.
     - breaks the stress rule at ff_cold as planned
     - Reset code 11: 4.9 mA at ff_cold, 4.4 mA at ss_hot. The core's row stays listed with its
       figure at the reset code in ``signoff/pending``.
     - ``startup`` at the reset code, 27.8 (ss_hot, code 15, 0.3 V) ns worst against 50, and ``stress`` from EN at
       the reset code through the search, 1.578 (ff_cold, a detector device) V worst against 1.6. The core's row, 10.03 mS
       at ss_hot at the reset code, stays in ``signoff/pending``.
   * - K4. Adding the amplitude search in front of the band search would take the slowest
       ``cal`` to 30 minutes and CI past its 30.
     - breaks the CI limit
     - The amplitude search runs in the wait between ``hold`` and ``ready``, two reference
       cycles a bit after two cycles for VTUNE. With ``ready`` 150 ns after ``start`` the search
       ends 60 ns later than before (logic bench, ``ready_150``).
     - The clean-clone ``.ci/run`` named in ``README.md``: ``make test`` took 30.9
       minutes and 214.7 user CPU minutes on 8 cores (``doc/sizing.rst``), over the 30
       minutes and 210 CPU minutes asked (``ci_time`` in ``signoff/pending``); that of acbcb52
       took 48.4 and 342.7. ``cal`` at
       ss_hot alone had taken 16.2 CPU minutes on the schematic before it.
   * - K5. The swing budget left out VTUNE and the drift case. Code 0 at 0.9 V swings 1.15
       times its 0.6 V swing, and an ss part over codes and temperature spans exactly the
       0.45 to 1.5 V of the two rows.
     - the swing rows could not both pass
     - The swing rows cover every corner at its own search (codes 0 and 15 at 0.3 and 0.9 V,
       ``range``) and the drift case (``drift``, the codes chosen at 27 C, at -40 and 125 C).
     - Rows ``swing_max`` and ``swing_min`` on ``range`` (0.694 to 1.149 V) and ``drift_swing_max``
       and ``drift_swing_min`` on ``drift`` (0.615 to 1.276 V), against 1.5 and 0.45 V.
   * - L1. DIV8 runs at 140 MHz with EN low (tt), yet the datasheet took DIV8 activity as a
       running tank.
     - misleads a user
     - Datasheet: EN, not DIV8, shows it.
     - Scratch ``startup`` run, EN at 305 ns (design notes).
   * - L2. The TopMetal2 stripes over the varactor's coupling plates stood 2.45 and 3.0 um
       apart over 121 um, under the 5 um of the kit's TM2.bR, and the kit's deck reported none
       of the 14 gaps.
     - breaks a kit rule
     - Stripes 18.6 um wide, 1.55 um in from the plate's edges: 5.15 and 5.1 um apart.
     - ``nartune/wide_space.py`` in pytest, 0 gaps in the three drawn blocks; the old stripes
       planted as a fault of ``signoff/varactor.toml``, caught with all 14 gaps.
