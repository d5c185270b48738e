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
     - Off plates held at VDD/2 from one shared divider.
     - Not yet run. The stress run at ff_cold, code 0, VTUNE 0.3 and 0.9 V is listed in
       ``signoff/pending``. Note that the swarm's sizes give 1.54 V peak differential at
       ff_cold, code 0, more than the plan's 1.3 V, which this run must judge.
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
