Sizing
======

The tank and core were sized by the particle swarm in ``nartune/sizing.py`` on top of
the engine in ``nartune/swarm.py``. Every candidate is written into copies of the cell
files and judged by two short small-signal decks that contain the coil model, the
buffer's input load and the wire loads of ``nartune_vco``. The TSPC divider is left out
of these decks because it reaches the tank only through the buffer, and it made each
candidate 15 times slower.

Settings
--------

=================  ==========================================================
Particles          16
Iterations         12 (209 candidates with the starting point)
Seed               7
Inertia, c1, c2    0.8, 2, 2
Velocity limit     0.1 of each normalised range
Workers            5 ngspice runs at once, one thread each
Search time        166.5 s
Transient check    5 leaders at 4 corners, codes 0 and 15, 529.5 s
=================  ==========================================================

Variables
---------

=================  ===============  ========================================
Variable           Range            Devices
=================  ===============  ========================================
pair_w             60 to 160 um     core XM1, XM2 (L 0.13 um)
tail_ratio         44 to 64         core XM5 against the 8 um XM4
varactor_w         180 to 420 um    varactor XM1, XM2 (L 0.5 um)
coupling_ratio     4 to 7           varactor XC1, XC2 against the varactor
unit_side          9 to 13 um       bank unit XC1, XC2
switch_w           20 to 80 um      bank unit XM1
fixed_side         12 to 34 um      bank XCF
replica_l          22 to 34 um      varactor XR3 (rppd, moves the C-V middle)
=================  ===============  ========================================

The buffer's coupling capacitor is not a variable yet, since the buffer was sized on its
own bench against the 0.4 V worst-case swing.

Cost
----

The typical deck runs AC sweeps of the differential admittance at codes 0, 5, 6 and 15
over VTUNE from -0.15 to 1.35 V in 0.15 V steps. Resonance is where Im(Y) rises through
zero (``nartune/tank.py`` does the same for the tests). Because the varactor gate swings
by about 0.36 V peak, the cost does not use the small-signal capacitance at one VTUNE.
It averages the tank capacitance over the swing with the weight of the fundamental,
2 sin^2(theta)/pi, by a four-point rule, and turns that back into frequency. The terms:

* the middle of codes 5 and 6 at 0.6 V against 2.4 GHz, squared in units of 20 MHz
* each half window (0.3 to 0.6 V, 0.6 to 0.9 V) below 2.8 band steps at any of the four codes
* the start-up margin at ss_hot, code 15, 0.3 V below 2 (gm/2 of the pair over the tank loss)
* supply current of the deck above 6 mA
* minus 0.05 times the loaded Q at code 5, 0.6 V

Result
------

The starting point cost 10.2 and the winner 1.40. It came out with the middle at
2.409 GHz, a step of 32.7 MHz, half windows of 2.9 and 3.5 steps, a loaded Q of 7.4 and
a start-up margin of 1.61. The pair went to the top of its range and the tail to
5.7 mA, and the margin of 2 was still not reached. The four runners-up lie within 5% of
the winner in every variable.

Each of the five leaders oscillated at every corner in a 90 ns transient, with at least
0.45 V peak differential at ss_hot, code 15, so no candidate went on a tunnel list and
no second run was made. The winner's sizes were written into the cell files:

=================  ========================================
pair_w             160 um, 80 fingers
tail_ratio         57 (456 um output device)
varactor_w         310 um, 155 fingers
coupling           cap_cmim 90.9 x 90.9 um (12.4 pF)
unit               cap_cmim 9.8 x 9.8 um (144 fF), later 10.5 um
switch_w           46 um, 23 fingers
fixed              cap_cmim 22.9 x 22.9 um (0.79 pF), later 25.5, 24 and 22.5 um
replica_l          27.4 um (about 7 kOhm)
=================  ========================================

Run time of the whole IP
------------------------

One 100 ns transient of the whole IP at tt (every block on transistors, the kit's band
drivers and the logic in d_cosim, time step limited to 7 ps) was timed with
``signoff sim`` before the long benches were settled. With ``reltol=1e-4`` it took
141 s while three other runs shared the machine. With ``reltol=1e-3`` it took 64 s
(0.64 s per simulated ns) and with trapezoidal integration 49 s. A two-code range run
moved by 3 MHz (0.12%) between ``reltol=1e-4`` and ``1e-3`` with gear integration, so
the benches use gear and ``reltol=1e-3``.

The plan's budget table is corrected from this figure:

=========  ==============================================  =======  =============
Bench      Simulated per run                               Runs     CPU minutes
=========  ==============================================  =======  =============
cal        1 us precharge, then 1.9 us oscillating         4        4 x 28
range      16 x 72 ns                                      4 + 8    12 x 10
startup    80 ns                                           16       16 x 1
drift      5 trial codes and 2 temperatures, 72 ns each    3        3 x 4
current    2 x 60 ns                                       1        1.5
pushing    2 x 50 ns                                       4        4 x 1.2
bufloop    AC                                              4        seconds
=========  ==============================================  =======  =============

A whole ``signoff run signoff/nartune.toml`` then took 34.5 minutes on 8 cores and
243 CPU minutes, over the 30 minutes that CI aims at. On 2 cores it would take about
two hours. The four ``cal`` runs, about 28 minutes each, set the length of the run.

Integration error
-----------------

Gear integration slows a lossless LC oscillation by about (2 pi f h)^2 / 3 at a fixed step
h, 0.37% at 2.4 GHz and 7 ps. Trapezoidal integration advances the phase by
2 atan(pi f h) a step instead of 2 pi f h, which is exact to undo:
f = tan(pi f' h) / (pi h), where f' is the frequency seen in the waveform. Every bench that
measures a frequency now uses trapezoidal integration at a fixed step (12 ps in ``range``,
``drift`` and ``cal``'s measurement runs, 10 ps in ``pushing``) and applies this correction
(``nartune.measure.trapezoidal_frequency`` in Python, the same expression in the decks).

The check was one whole-IP run at tt, code 0, VTUNE 0.9 V, measured over 10 periods from
12 ns. A 0.5 ps step with ``reltol=1e-4`` gave 2735.75 MHz. At 10 ps the waveform showed
2728.75 MHz (-0.26%), which corrects to 2735.45 MHz (-0.01%). At 12 ps it showed
2725.90 MHz, which corrects to 2735.7 MHz. At 20 ps the solver cuts steps at the prescaler's
edges, the step is no longer fixed, and the corrected figure was 0.22% high, so no bench
uses more than 12 ps.

In ``cal`` the logic counts the slowed tank, so the figure cannot be corrected afterwards.
The bench stretches its 50 MHz reference period by the same factor that the rule slows a
2.4 GHz tank at 12 ps (0.27%), which makes the count exact at 2.4 GHz and within 0.05% from
2.2 to 2.6 GHz, where the search decides.

CPU time of CI
--------------

The budget is 160 CPU minutes for ``make test`` (about 100 minutes on 2 cores). The time
that a bench takes is mostly operating points and the search's 1.9 us of whole-IP transient:

=========  ===============================================  =======  ================
Bench      Simulated per run                                Runs     CPU minutes
=========  ===============================================  =======  ================
cal        1.9 us of search, two 10 ns points               4        about 4 x 26
range      48 points of 10 ns, each from its own DC state   4 + 8    about 12 x 4.7
startup    until both events and 10 ns more (20 ns or so)   16       about 16 x 0.7
drift      about 16 points at 10 ns                         3        about 3 x 2
bias       DC sweep, then 262 ns                            4        about 4 x 2.5
others     current, pushing, precharge, buffer, bufloop     17       about 10
=========  ===============================================  =======  ================

Each point's operating point costs about 2.5 s, because the TSPC stages sit at a mid-rail
clock at DC and direct Newton fails (``doc/design_notes.rst``). The figures above were
taken on a machine shared with other runs, which inflates them. The whole .ci/run on a clean clone took 44.7 minutes and 207 user CPU minutes on 8 cores, over the 160 aimed at.

With the core, bank and varactor extracted, Magic's netlists first made every whole-IP
bench about eight times slower, because each finger came back as a device of its own.
``nartune/fingers.py`` joins them again (``doc/design_notes.rst``), after which a whole-IP
step costs about 16% more than on the schematics. ``make signoff`` on this machine then
took 31.6 minutes and 148 user CPU minutes for the bank, core and nartune configurations:

=============  ==========================================  =======  =====================
Bench          Simulated per run                           Runs     Minutes a run, loaded
=============  ==========================================  =======  =====================
cal            1.9 us of search, two 10 ns points          4        16.5 to 31 (12 to 23 in CI)
range          48 points of 10 ns                          4 + 8    about 4
gate_shift     two 216 ns runs                             4        about 3.3
startup        until both events and 10 ns more            16       about 0.75
bias           DC sweep, then 262 ns                       4        about 2.1
others         current, pushing, precharge, buffer,        14       about 6 in all
               bufloop
=============  ==========================================  =======  =====================

The drift command's own time was not recorded.

The cal runs set the length. Each takes about 13 minutes alone at tt (0.39 s a simulated
ns, measured over its first 300 ns), but the logic's co-simulation makes ngspice take
about 2.5 times the time steps of the same circuit without it (32,903 against 12,708 over
150 ns at ff_cold). Runs of the first 300 ns of ``cal`` at tt narrowed it down. With no
XSPICE device the solver took 25,528 time points, 225 of them rejected, in 107 s of CPU.
A single ``adc_bridge`` on any one input, with no co-simulation and no ``dac_bridge``,
gave 38,800 time points with 7,900 rejected, and the whole bench gave 37,237 with 7,029
rejected in 124 s. The bridge's delay, the co-simulator's output delay (10 or 30 ps),
hysteresis on the DIV8 input and ``trtol`` left these counts unchanged, so the rejections
come from ngspice's handling of event-driven devices and not from the logic's activity.
The cause inside ngspice was not found. That run shared the machine with other work. The whole
``.ci/run`` on a clean clone, alone on the machine, then took 24.5 minutes and 136 user CPU
minutes on 8 cores (``time`` around ``.ci/run``, which holds ``make test``), inside the
30 minutes and 160 CPU minutes aimed at. A second clean-clone run of the next commit
(documents only) took 27.2 minutes and 150 user CPU minutes, and a third, of the commit
after it, 29.3 minutes and 161.5 user CPU minutes, both with the same figures. The whole
``.ci/run`` was timed, so ``make test`` alone is a minute or two less. The spread of
136 to 161.5 CPU minutes for the same work put ``make test`` at the edge of the
160 minutes. On 2 cores the worst run is about 81 minutes, inside CI's 120.

``.ci/run`` now times ``make test`` on its own. With the 10.5 um bank and the planted
buffer fault (one more ``current`` run, 31 s), a whole ``.ci/run`` on a clean clone of
24f6655 with an empty HOME, alone on the machine, passed with ``make test`` at
23.2 minutes and 129.4 user CPU minutes on 8 cores (23.6 and 129.8 for the whole
``.ci/run``). The four ``cal`` runs took 11 to 21 minutes each, and ``signoff/nartune.toml``
took 22 minutes. On 2 cores ``make test`` would take about 65 minutes.

The repairs of the review of the drawn core (the bank's plate dividers, the varactor's gate
bias, dynamic pushing and the new rows ``bank_settle``, ``bias_noise`` and the third case of
``gate_shift``) took ``make test`` over the budget. A whole ``.ci/run`` on a clean clone of
97e753f with an empty HOME, alone on the machine, passed with ``make test`` at 28.4 minutes
and 170.9 user CPU minutes on 8 cores (28.8 minutes and 171.3 CPU minutes for the whole
``.ci/run``), against the 160 asked. On 2 cores it would take about 86 minutes, inside CI's
120. The wall time of each bench's runs, summed from the run folders' time stamps with every
core busy:

===========  =====  ==================
Bench        Runs   Minutes, loaded
===========  =====  ==================
cal          4      75.4 (13.9 to 26.5 each)
range        4 + 8  42.3
gate_shift   4      15.9
startup      16     8.9
bias_noise   4      5.6
bias         4      5.4
pushing      4      5.2
bank_settle  4      2.8
others       17     3.7
===========  =====  ==================

Two causes add up to the overrun. The bank's 60 plate-divider resistors are the kit's rhigh,
each an OSDI r3 device, and they make every whole-IP time step about 20% dearer: a 10 ns
``range`` point at tt took 2.98 s against 2.40 s in a timing probe that put plain resistors
in their place. The new rows add about 17 minutes. Three cures were tried and none was kept.
``gate_shift`` at ``reltol=1e-5`` took 229 to 261 s a corner alone, no less than the 240 s
that CI took loaded, although the shift moved by less than 0.03 mV. Operating points by
source stepping alone (``noopiter`` with ``gminsteps=0``) took 0.07 s against 0.49 s at tt
and gave the same period, but without ngspice's fallback a failed operating point would
start the transient unnoticed. Skipping only the direct Newton step saved 0.09 s a point,
about a minute in all. The overrun stands in ``signoff/pending`` (``ci_time``).

The model, its agreement bench, the logic bench's model tables, the flow and their two
planted faults add about 11 CPU minutes. The budget for ``make test`` is now 190 CPU
minutes and 30 minutes on 8 cores. A whole ``.ci/run`` on a clean clone of 1a5d505 with an
empty HOME, alone on the machine, passed with ``make test`` at 26.6 minutes and
172.0 user CPU minutes on 8 cores, about 86 minutes on 2 cores. Two earlier runs of the same
benches gave the same figures. One, of 18dbdd8, took 26.5 minutes and
169.0 CPU minutes. The other, of 07ceba9, stopped on a stale pending row before the
varactor's configuration (about 20 s of it) and took 23.2 minutes and 148.8 CPU minutes,
so the same work spreads by over 20 CPU minutes between runs. The wall time of each bench's
runs in the run of 1a5d505, summed from the run folders' time stamps with every core busy:

===========  =====  ==================
Bench        Runs   Minutes, loaded
===========  =====  ==================
cal          4      71.8
range        4 + 8  39.7
gate_shift   4      15.2
startup      16     9.0
pushing      4      5.7
bias         4      5.7
bias_noise   4      5.7
agree        4      4.2
drift        3      3.2
bank_settle  4      2.8
flow         1      2.0
others       18     3.7
===========  =====  ==================

The ``model`` bench takes 0.3 minutes and the ``logic`` bench, with its four model tables,
0.5 minutes. ``make test`` thus stays inside 190 CPU minutes with 18 to spare in the
slowest of the three runs, but over the 160 that was asked before the model and the flow
were added.

The amplitude loop took ``make test`` far over its budget of 210 CPU minutes and 30 minutes
on 8 cores. A whole ``.ci/run`` on a clean clone of acbcb52, started as CI starts it
(``env -i`` with an empty HOME), took 48.4 minutes and 342.7 user CPU minutes for
``make test`` on 8 cores, about 170 minutes on 2 cores and past CI's 120 there. The wall time
of the ``nartune`` benches' runs, from their folders' time stamps with every core busy:

===========  =====  ==================
Bench        Runs   Minutes, loaded
===========  =====  ==================
cal          4      112.9 (22.5 to 33.4 each)
===========  =====  ==================

The added work is the tail search of every bench that measures a frequency, a swing or a
current (five short whole-IP runs each), the new rows (``stress``, ``tail_settle``,
``tail_noise``, ``ampsearch`` with 8 samples, ``precharge`` with 8 samples) and a dearer
whole-IP step. Three cures were made before the run. The tail drivers' twelve kit gates,
which cost a third of every step, gave way to one EN steering pair (a 60 ns whole-IP run at
tt from 41.5 to 28.6 s of analysis). ``precharge`` runs on the bias path alone with the
comparator's clock held, 12 runs in 44 CPU seconds in place of about an hour. ``stress``
records 100 ns cases at a 10 ps step, about 9 CPU minutes a corner in place of 19. The
overrun stands in ``signoff/pending`` (``ci_time``).

A whole ``.ci/run`` on a clean clone of 90c0d97, which holds the model's core-run fix and
the detector's two-device copies made after acbcb52, started as CI starts it and alone on
the machine, passed with ``make test`` at 40.1 minutes and 279.6 user CPU minutes on
8 cores, about 140 minutes on 2 cores. That is still over 210 CPU minutes and past CI's 120
on 2 cores. The drop from 342.7 CPU minutes was not traced to a cause; the same benches
have spread by over 20 CPU minutes between runs before.

A whole ``.ci/run`` on a clean clone of 41fee0f, whose varactor has its TopMetal2 stripes
5 um apart, started the same way and alone on the machine, passed with ``make test`` at
30.9 minutes and 214.7 user CPU minutes on 8 cores. If the CPU time divides evenly over
2 cores, that is about 107 minutes, inside CI's 120, but it is still over the 210 CPU
minutes and the 30 minutes aimed at. The stripes change no bench's length; the drop from
279.6 CPU minutes was not traced to a cause. The ``cal`` runs took 12 to 19 minutes a corner
there, from their folders' time stamps.
