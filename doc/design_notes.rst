Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures come from schematic simulations run with ``signoff sim`` at the corner named.

Tank far above 2.4 GHz
----------------------

The first small-signal run of the tank put code 5 at 3.56 GHz at 0.6 V (tt). The bank
and varactor had been sized for their steps and range only, so the tank held about
1.0 pF against the 2.2 pF that 2 nH needs. A fixed cap_cmim across the tank, now in the
bank cell, makes up the difference. The swarm sets its size.

No start-up at ss_hot, code 15
------------------------------

With a 40 um pair the net conductance across the tank at ss_hot, code 15 was positive
(+1.3 mS), so the core could not start. The pair ran at 58 uA/um with a gate overdrive
near 0.3 V, which left gm/ID at 6.8 and pushed the tail node down to 0.32 V, where the
mirror was close to triode. We widened the pair and doubled the mirror and enable
switch. The swarm then took the pair to 160 um and the tail to 5.7 mA, which gives a
ratio of negative conductance to tank loss of 1.6 at that case. The plan's ratio of 2
is not reached, but start-up takes 10 ns there (``startup`` at ss_hot).

Small-signal C-V gave the wrong half spans
------------------------------------------

An AC run at fixed VTUNE sees the sharp small-signal C-V curve of the varactor, and
said the upper half window (0.6 to 0.9 V) held 4.5 band steps and the lower 1.1. A
transient at the same sizes gave 2.4 and 3.3 steps. The gate swings by about 0.36 V
peak, which spreads the curve. The sizing script now averages the whole tank
capacitance over that swing with the weight of the fundamental (2 sin^2 theta / pi),
from AC runs on a 0.15 V grid of VTUNE, before it turns capacitance into frequency.

Start-up bench and cal bench would not run
------------------------------------------

The ``.noise`` run that sizes the start-up kick aborted because the kick source had no
AC value. In ``.control`` lines a ``>`` is an output redirection, so comparisons are
written with ``gt``. The timer node of the cal bench's PLL model had no DC path and
stopped the operating point, so it has a 1 GOhm leak.

Divider too slow at ss_hot
--------------------------

The first TSPC sizes, half the present ones, left CLKP at 0.66 V peak to peak at ss_hot
and 3.2 GHz, and stage 1 failed even from an ideal clock. The stages were doubled.

Varactor gates not settled when EN rose
---------------------------------------

The first ``cal`` run at tt enabled the core 300 ns after IREF came up. The varactor
gates were still 114 mV below VB, so the tank ran about 4% fast, the search chose
code 9 where code 4 is right, and the band would have drifted low over the next
microseconds as the 500 kOhm bias caught up (a time constant near 7 us). The precharge
switches draw their charge for about 29 pF of gate from the 100 uA bias copy, which
takes about 300 ns, and the last millivolts take longer because the replica diode then
takes most of the current. A run with EN held low gave a gate error of 113 mV at
300 ns, 21 mV at 500 ns and 0.3 mV at 1 us at tt (0.1 mV at ss_cold, 0.4 mV at
ff_cold). EN must therefore rise at least 1 us after IREF, and the bench now does so.
The project's row ``gate_precharge`` holds the error below 20 mV at every corner.

Second transient in one run started from stale charge
-----------------------------------------------------

The first ``range`` deck ran one transient for each code in a ``.control`` loop. From
the second code on, the varactor gates started near -9.7 V and VTUNE sagged to 0.06 V,
although the operating point printed before each run was the same as the first. The
second transient evidently started from device charges left by the first. Every deck
that runs more than one transient now issues ``reset`` first (``range``, ``current``,
``pushing``), and the codes then agree with single-code runs. The same deck also drove
VTUNE through 1 kOhm with no capacitor, which let the varactor's second-harmonic current
move VTUNE by tens of millivolts. Every bench now has the PLL loop filter's capacitor
(20 pF) on VTUNE behind 100 Ohm.

Cal bench ran out of time
-------------------------

The first whole-IP ``cal`` run at tt used ``reltol=1e-4`` and did not finish within the
40 minutes that its bench allowed. A timed 100 ns run of the whole IP took 141 s that
way and 64 s with ``reltol=1e-3``, which moved a test frequency by 0.12% at the same
7 ps step. The benches now use gear integration with ``reltol=1e-3``, and ``cal`` has
90 minutes. It takes about 28 minutes at each corner.

Frequency windows too short
---------------------------

The first ``range`` and ``drift`` decks measured 20 periods in the last 8 ns of a 66 ns
run, which holds fewer than 21 rising edges below 2.6 GHz, so the measure at 0.9 V
failed for every code but 0. The VTUNE steps were moved and the run lengthened to
72 ns, so each of the three windows holds at least 9 ns.

Varactor bias could not keep the middle at 0.6 V
------------------------------------------------

The first bias redesign put the replica's source at 0.43 V so that its PMOS feed kept
100 mV of headroom at 1.08 V. A reader then showed that the upper half window (0.6 to 0.9 V)
starved at that middle. The cause is plain physics: an inversion-mode NMOS varactor with its
bulk on VSS needs its gate near 1.03 V at ss_cold for a middle at 0.6 V, which leaves 50 mV
for any current source. The PMOS inversion-mode pair would reverse the sign of the tuning
gain, and the kit's accumulation varicap has a Q near 3 at 2.4 GHz. We settled on a middle
near 0.5 V, which keeps 2.64 upper-half steps at tt in ``range``.

Operating points cost as much as the transients
-----------------------------------------------

A ``range`` point spent about 2.5 s in its operating point and 3 s in its 10 ns transient.
Direct Newton fails because the TSPC stages sit at a mid-rail clock at DC, and gmin stepping
then takes about 1,200 iterations. Nodesets, ``itl1`` and ``gminfactor`` did not help, and
dropping ``reset`` between points was not an option (the same stale-charge fault as before,
and ``alterparam`` needs a reset to take effect). ``range`` therefore loads the buffer with
two copies of the prescaler's first stage instead of the whole prescaler, and the bank's 15
plate-bias inverters became four, one for each bit. That cut the time a simulated ns by 29%.

Vectors lost across reset
-------------------------

The first ``cal``, ``bias`` and ``precharge`` decks computed a figure after a ``reset`` or a
new analysis from vectors made before it, and ngspice reported them as missing. A vector
belongs to the plot in which it was made. Values that must survive are now kept with
``set`` and read back as strings.

Precharge transient stopped at 3.4 us
-------------------------------------

With trapezoidal integration and a 5 ns step limit the power-up run stopped with "timestep
too small" at the prescaler's clock load, where the buffer's self-bias crosses the
inverter's threshold. The precharge bench measures no frequency, so it uses gear
integration, which damps the ringing.

Gate-shift figure taken too early
---------------------------------

``bias`` first estimated the gate's steady-state shift from the voltage across Ra while
``hold`` holds the gate, scaled by (Ra + Rb) / Ra. At tt it read 35.6 mV, but at 250 ns the
current through Ra is still dominated by the relaxation of the VTUNE step that the bench
applies at ``hold``. A reader's quasi-static estimate of the gate's tunnelling current gives
3.9 mV at tt and 14 to 21 mV at ff_cold, VTUNE 0.3 V. The row now has its own bench,
``gate_shift``, which applies no VTUNE step. It reads each gate's offset and drift in two
windows, with 250 fC added to both gates between them, and takes the offset where the line
through the two readings reaches zero drift. At ``reltol=1e-3`` the solver alone left a
false drift of 1 to 2.5 mV/us on the gates, so the bench runs at ``reltol=1e-6`` with
``trtol`` raised to keep the 12 ps step. The worst case in the CI run is 4.2 mV at ff_cold, code 0,
VTUNE 0.6 V. A 5 us run at ff_cold, code 0, 0.9 V (schematic, outside CI) settled towards
-1.0 mV with a 5.9 us time constant, against the bench's -0.8 mV and 6.0 us.

Buffer without gain at ss_cold
------------------------------

The self-biased CMOS inverters of the first buffer sit at VDD/2, which at ss_cold (0.54 V)
leaves both devices at their thresholds (0.53 V), so there was no gain left at 3 GHz and
DIV8 did not divide from 0.4 V peak differential. Each side now has two resistor-loaded
NMOS stages biased well above threshold (3.2 kOhm of rppd, gain 3.6 at ss_cold and still
1.9 at 3 GHz) ahead of a self-biased restoring inverter and the driver. The project's row
``buffer_division`` holds DIV8 to a ratio of exactly 8 from 0.35 V at 2.0 and 3.0 GHz at
every corner.

Bank step smaller than planned
------------------------------

The first drawn bank, extracted, stepped by 47 to 60 fF across the corners, not the plan's
73 fF. The plan counted the 72.8 fF on-state branch and left out the 12 fF that an off unit
still holds across the tank, and the drawn plates add about 15 fF each, which costs another
7 fF. With 9.8 um units the bank's own row in ``signoff/bank.toml`` was missed at ff_cold
(47.7 fF against 53), and at the corner crossing ff, 1.32 V, -40 C with slow passives code 0
at 0.9 V reached only 2.567 GHz.

A larger unit widens the coarse range and a smaller XCF lifts both ends, so the two were
changed together. Three attempts were run, each with ``bank_unit`` at its three corners and
``range`` at the four corners and at the two crossings that bound the range (ss, 1.08 V,
-40 C with fast passives for range_low and ff, 1.32 V, -40 C with slow passives for
range_high). Steps are in fF, frequencies in GHz, and the half window is the least span of
0.6 to 0.9 V in band steps.

========  =======  ======  =======  ==================  ============  ============  ===========
Attempt   Unit     Switch  XCF      Step tt, ss_hot,    range_low     range_high    Upper half
                                    ff_cold             worst         worst         window
========  =======  ======  =======  ==================  ============  ============  ===========
before    9.8 um   46 um   24 um    54.2, 60.7, 47.7    2.194         2.567         1.92
1         10.8 um  56 um   24 um    58.4 at ff_cold     not recorded  2.601         1.45
2         10.8 um  46 um   22.4 um  68.7, 76.7, 60.7    2.151         2.637         1.44
3 (kept)  10.5 um  46 um   22.5 um  64.2, 71.8, 56.7    2.174         2.634         1.58
========  =======  ======  =======  ==================  ============  ============  ===========

Attempt 1 kept XCF, so the extra off-state capacitance of the wider switch pulled code 0
down to 2.601 GHz at ss_cold. A 56 um switch no longer fits beside 10.8 um plates in the
40 um unit pitch, because its gate bar then runs into the plate stacks and LVS fails, so
attempts 2 and 3 keep the 46 um switch. Both meet every row. We kept attempt 3, because the
larger step of attempt 2 leaves only 1.44 band steps in the upper half window at ss_hot and
lowers the bank's Q at code 15 and ss_hot from 68.5 to 49.9 (54.0 for attempt 3), for about
10 MHz more at each end of the range. Attempt 3 still clears both ends of the crossings by
26 MHz or more, and its search margin is at least 33.1 MHz there. The price is the half
window, which is kept in ``signoff/pending``.

Buffer operating point and second stage
---------------------------------------

With a DC-coupled driver after the first gain stage the clock idled at a rail, the
prescaler's dynamic nodes floated, and the operating point failed at ss_cold and ff_cold.
The restoring inverter is therefore AC-coupled and self-biased at its trip point. One gain
stage gave only about 0.8 V peak to peak at ss_cold and 3 GHz, and DIV8 divided by 20, so a
second, replica stage was added. In scratch runs at ss_cold and 3 GHz the buffer divides
from 0.28 V peak differential and fails at 0.22 V. The restoring inverter's own self-bias
loop is not covered by ``bufloop`` (62 to 75 degrees in a scratch copy at seven corners).

Stress run
----------

``make stress`` (``nartune/stress.py``) runs the whole IP at ff_cold for 200 ns at codes 0
and 15 and VTUNE 0.3 and 0.9 V, with the core, bank and varactor taken from their extracted
netlists, checks that the peak swing agrees within 1% between 120 to 160 ns and 160 to
200 ns, and prints the largest VGS, VGD and VDS of every device against the kit's limits.
Swings were 1511, 1667, 1159 and 1286 mV peak differential, and each case had settled to
9 uV. The cross-coupled pair reaches 1.681 V (VGS and VDS) and 1.667 V (VGD) at code 0,
0.9 V, over the kit's 1.6 V. Of the other 139 devices none exceeds 1.566 V (the
prescaler's first stage). The bank stays at or below 1.351 V and the varactor at or below
1.208 V. Bulk voltages are not reported.

The first run on the schematics gave 1.655 V for the pair, but its reader lost four or five
devices a run, because ngspice's warnings about long ``.model`` lines land inside the device
lines of ``listing``. The script now removes them and stops if a device of a project cell is
missing. The schematics of today give 1.714 V with ``--schematic``, so the drawn pair sees
33 mV less than its schematic.

The stress run was repeated on the bank with its plate dividers (``make stress``, core, bank
and varactor extracted, varactor before its 33 pF coupling). The dividers load the tank at
code 0, so the pair now reaches 1.625 V, still over the kit's 1.6 V, and the bank's devices
stay at or below 1.440 V.

Extracted netlists ten times slower
-----------------------------------

Magic writes every gate stripe as a device of its own, so the drawn core came back with 525
transistors where the schematic has 8, and the bank with hundreds of 0.01 to 0.1 fF
couplings among its 75 nets. A whole-IP ``startup`` run at tt, code 0, 0.9 V took 196 s of
CPU on these netlists against 24.5 s on the schematics. ``nartune/fingers.py`` now joins
the fingers that share their nets, length and finger width into one device with ``ng``
set, sums the junction areas per net, and drops couplings under 0.1 fF (0.64% of the
bank's extracted capacitance). The same run then took 28.4 s, and its start-up time moved
by 0.002 ns against the unjoined netlist. ``make extracted`` writes these netlists under
``build/merged/``, and ``signoff/nartune.toml`` names them in ``extracted``, so the sign-off
still matches them against the schematics.

The join changes the circuit as well as the run time. The kit's sg13_lv models set the
outer fringe capacitance as ``cfrw = 2e-16 / ng`` (NMOS) and ``1e-16 / ng`` (PMOS), read
in the kit's model parameter file, so a joined device with ``ng`` fingers carries the outer
fringe of one finger, while the same layout as Magic writes it, every finger its own device,
carries the fringe of every finger. With every finger simulated as its own device the tank
carries more capacitance, and code 0 at 0.9 V falls below 2.6 GHz at the slow corners. The
joined device is how the kit models the drawn multi-finger PCell, so the whole-IP figures
are taken on the joined netlists, and the README and the datasheet say so beside them.

Varactor coupling plates
------------------------

The varactor's schematic carried 20 fF for each gate's wiring and bottom plate. Drawn, each
12.4 pF coupling capacitor puts 137 fF of Metal5 bottom plate on its gate node, and turning
the plates round gave the same capacitance ratio (2.944 against 2.941), so the plate's own
parasitic stays. The kit allows at most 5625 um2 in one MIM, so each coupling capacitor is
three plates and the VTUNE capacitor four. With the three blocks extracted, code 0 at
0.9 V fell to 2.57 GHz at ss_cold. XCF was cut from 25.5 to 24 um a side, after which
``range`` at the four corners (``signoff sim signoff/nartune.toml range --samples 0``, all
three blocks extracted) gave range_high 2.629 GHz at ss_cold, range_low 2.142 GHz at
ff_cold, 4.66 steps of overlap and 5.72 steps of fine range.

Corner crossings on the extracted blocks
----------------------------------------

``make crossings`` ran ``startup`` (code 15, 0.3 V), ``bufloop``, ``buffer``, ``range``,
``bias`` and ``precharge`` with the three drawn blocks extracted. At ff, 1.08 V, 125 C with
fast passives every row held (range 2.138 to 2.792 GHz, search margin 52.0 MHz, bias margin
165 mV). At ss, 1.08 V, -40 C with fast passives range_low was 2.194 GHz against 2.2 and
the bias margin 80 mV against 100. At ff, 1.32 V, -40 C with slow passives range_high was
2.567 GHz against 2.6, with 94.4 MHz of search margin. Start-up took 3.3 to 6.5 ns, the
buffer divided from 0.35 V everywhere, and its loop kept at least 101.4 degrees. These
runs were made with the 9.8 um bank. With the 10.5 um unit and the 22.5 um XCF ``range``
was run again at the crossings, where both ends of the range now hold (see the bank step
above), and so were ``startup``, ``bias`` and ``precharge`` (``signoff sim
sweeps/crossings.toml BENCH --corner CORNER``). Start-up took 3.5 to 6.8 ns, the precharge
error was at most 0.95 mV and the first-window offset at most 5.6 mV, and the bias margin
was unchanged, 80 mV at ss, 1.08 V, -40 C and 165 mV or more at the other two.

Negative conductance at ss_hot
------------------------------

The core's own row asks twice the plan's tank loss at ss_hot (15.4 mS), and the drawn core
gives 11.5 mS. Three changes were run on copies of the core schematic with ``core_gm`` at
ss_hot (``signoff sim`` on a scratch configuration), the bank and varactor staying
extracted for the whole-IP runs:

=====================================  ========  ============  ======================================
Change                                 g_neg     Core C        Whole IP
=====================================  ========  ============  ======================================
none (drawn sizes)                     11.5 mS   208 fF
tail mirror 57 to 70 times IREF        13.1 mS   210 fF
pair 160 to 240 um                     13.0 mS   304 fF
both                                   14.9 mS   307 fF        8.57 mA at tt, range_high 2.518 GHz
                                                               at ss_cold, start-up 6.8 ns
=====================================  ========  ============  ======================================

Even the last falls short, and its 100 fF more of pair capacitance lowers range_high by
115 MHz. Taking that back with a smaller XCF raises range_low at ff_cold past 2.2 GHz, and
the larger tail adds to the 1.66 V peak swing at ff_cold that already stresses the pair, so
none of the three is kept. The gap is the plan's current against its coil, and an amplitude
loop that could run a larger tail only at the slow corners is the route left.

Supply pushing with the tank running
------------------------------------

The first ``pushing`` bench compared settled runs at VDD 5% above and below its corner
value, where VB holds the varactor gates. With the tank running the gates follow the tank,
which sits at VDD, through the 12.4 pF coupling capacitors, and reach VB only through Rb,
with a time constant near 8 us. A scratch ac run from VDD to the varactors' gate-to-channel
voltage (code 5, VTUNE 0.6 V, tt, core, bank and varactor extracted, commit af2cc35) gives
0.22 at 100 Hz, where the gates follow VB, 0.40 at 10 kHz, 0.79 at 100 kHz, 0.83 at 1 MHz
and 0.94 at 100 MHz, above the gates' charge sharing with X through Ra.

The bench now also steps VDD by 5% of its corner value, from 2.5% below it to 2.5% above and
back, with 1 ns edges and the tank running. It reads the frequency over 20 whole periods
before the up edge and from 35 ns after each edge, once X has taken its share of the step,
and its figure is the worse of the settled and the stepped pushing. The run below is
``signoff sim signoff/nartune.toml pushing`` on commit af2cc35 (core, bank and varactor
extracted), in MHz/V. Every figure is a fall of the frequency with a rise of VDD.

=========  =======  =======  =========
Corner     Settled  Step up  Step down
=========  =======  =======  =========
tt         65.2     275.1    275.8
ss_hot     126.4    361.3    362.5
ss_cold    106.3    241.5    241.8
ff_cold    43.6     222.2    220.1
=========  =======  =======  =========

About 1 ns after a step from 1.20 to 1.26 V, before X takes its share, a scratch run at tt
(commit c32d159) read 303 MHz/V. The bench takes about 80 s of CPU at tt, against 24 s for
the settled runs alone. The stretch row stays missed, now at 362.5 MHz/V at ss_hot, and the
cure is a regulated supply for the centre tap and the bias branch.

To see the slow end, the up step was run for 9 us at tt (scratch deck, commit af2cc35, 57
minutes of CPU). The frequency's fall read 275.1 MHz/V at 66 ns, as the bench does, 263.3 at
0.5 us, 229.9 at 2 us, 188.6 at 5 us and 160.7 at 9 us. VB rose by 13.6 mV, 0.23 of the
step, with a time constant near 1.9 us and had settled by 8 us. X was still 8.3 mV above VB
at 9 us and closing on it with a time constant near 9 us, so the run ends before the
settled figure. A single exponential through the last readings puts that near 80 MHz/V.

VTUNE pin and tuning gain
-------------------------

``make vtune`` runs two decks at tt outside CI, with the core, bank and varactor extracted.
``vtune_pin`` drives the pin alone through 100 ohm, without the benches' loop filter. Its ac
run at the operating point, where the tank does not swing, gives the pin's capacitance and
series resistance from 10 kHz to 1.1 GHz. The swing spreads the varactors' C-V curve, so the
deck also steps the source by 20 mV with the tank running and takes the capacitance from the
charge that passes the 100 ohm in the next 30 ns. ``tuning_gain`` takes the doublet from an
ac run of the transfer from the pin to the varactors' gate-to-channel voltage, 100 Hz to 100
MHz, and the gain under oscillation from a 30 mV step of the loop filter's source, read 50
to 59 ns after it, against two settled runs. The pin's figures come from commit af2cc35 and
the gain's from 2592189. ``vtune_pin`` took 68 s of CPU and ``tuning_gain`` 134 s.

=====  ===========  =============  ==========  ==========  =============  =========
VTUNE  C at 1 MHz,  C under        R at        Corner, ac  Corner under   R at
       ac           oscillation    10 MHz                  oscillation    10 kHz
=====  ===========  =============  ==========  ==========  =============  =========
0.3 V  23.53 pF     22.76 pF       51.2 ohm    133.7 MHz   136.5 MHz      12.0 kohm
0.6 V  20.93 pF     21.92 pF       50.8 ohm    150.1 MHz   143.0 MHz      250 ohm
0.9 V  20.83 pF     21.14 pF       50.8 ohm    150.8 MHz   148.3 MHz      141 ohm
=====  ===========  =============  ==========  ==========  =============  =========

The corner is where the resistance equals the reactance. Below about 100 kHz the varactors'
channel reaches VB through Rb, which shows as loss, most at 0.3 V where the varactors are
inverted. Near the PLL's 1 MHz crossing the pin is 21 to 23 pF behind 51 ohm, which the PLL
counts as part of its C2. The same deck at the other three corners (scratch configuration,
commit 18f6f1b) gave 18.8 to 25.5 pF in the ac run and 19.6 to 25.1 pF under oscillation,
behind 47.0 ohm at ff_cold to 55.4 ohm at ss_cold, with the corner between 114 and 181 MHz.

=====  ========  ========  ========  =========  ==========  ============  ==========
VTUNE  ac ratio  Pole      Zero      Tail       Kv settled  Kv after the  Step ratio
                                                            step
=====  ========  ========  ========  =========  ==========  ============  ==========
0.3 V  0.910     18.3 kHz  20.2 kHz  8.7 us     407 MHz/V   371 MHz/V     0.912
0.6 V  0.984     19.5 kHz  19.8 kHz  8.2 us     365 MHz/V   358 MHz/V     0.980
0.9 V  0.987     19.5 kHz  19.7 kHz  8.2 us     125 MHz/V   124 MHz/V     0.993
=====  ========  ========  ========  =========  ==========  ============  ==========

The ac ratio and the step ratio agree within 0.6%, so at tt the swing barely changes the
ratio. Moving the step and its windows by 4 ns moved the step ratio by up to 0.5%, which is
the step reading's resolution. Both decks read the pole and zero from the circuit, so they
follow any change of Rb or of the capacitor on X. The same ``tuning_gain`` deck on a scratch
configuration with the other corners gave a pole of 16.9 to 17.7 kHz and a tail of 9.0 to
9.4 us at ss_hot, 11.8 to 12.5 kHz and 12.7 to 13.5 us at ss_cold, and 23.1 to 24.8 kHz and
6.4 to 6.9 us at ff_cold. The ratio at 0.3 V was 0.89 to 0.92 at every corner, and at
ff_cold, where the swing is largest, the step ratio fell to 0.973 at 0.6 V against an ac
ratio of 0.984.

``bias`` at tt with the present loop filter (commit af2cc35) printed a first-window offset
of 3.70 mV and a margin of 150 mV. A scratch copy of its transient put VTUNE within 1 mV of
0.6 V 80 ns after ``hold`` and within 0.1 mV from 180 ns on, with the C1 node settling at a
time constant near 25 ns, so the step has settled before the window at 250 ns.

Four ngspice traps were met while these decks were written. ``{vdd}`` is not known in
``.control`` lines, so the pushing deck reads the supply's value as ``@vdd[dc]``. A
``meas ac`` at the last point of a sweep failed as out of interval, so the pin's sweep runs
to 1.1 GHz. Neither ``$&edges[0]`` in a ``meas`` argument nor a variable named from a loop variable
inside a ``let`` expression was expanded, so the values are copied into plain vectors and
the pin's ac and transient runs share one loop. The earlier pushing deck printed its
``f_high_mhz`` in Hz.

Varactor gate bias against tunnelling and noise
-----------------------------------------------

At code 0 and VTUNE 0.3 V the gate sits furthest above the channel, and the gate's
tunnelling current through Ra and Rb (504 kOhm) shifted it by 16.7 mV at ff_cold
(``gate_shift`` with its third case, blocks extracted, design of c32d159). The new
``bias_noise`` bench put the bias network's phase noise of that design at -127.0 dBc/Hz at
tt and -123.8 at ss_hot, so the old network missed both rows.

The gate's noise at 1 MHz is the Nyquist noise of the real part of the impedance seen from
the gate (4kT Re Z). With the coupling capacitor and the varactor as C, Re Z is close to
1/(w C)^2 divided by Ra + Rb, while the shift grows with Ra + Rb, so the product of the two
is fixed unless C grows. This sum matched the simulated mean gate noise within 5% in the
two cases we checked (1.55 against 1.49 to 1.60 nV/rtHz, and 2.79 against 2.65 to 2.80).
Three sets of values were run on the schematic at ff_cold (shift) and tt or ss_hot (noise):

==========================================  ===========  ===============================
Values                                      Shift        Bias phase noise at 1 MHz
==========================================  ===========  ===============================
Rb 200 kOhm, 9.6 pF on X                    5.8 mV       -120.8 dBc/Hz at tt
Coupling 24.8 pF, Rb 200 kOhm, 2 pF on X    9.2 mV       -127.2 at tt, -124.4 at ss_hot
Coupling 33 pF, Ra 2 kOhm, Rb 180 kOhm,     7.6 mV       -128.7 at tt, -126.0 at ss_hot
3 pF on X (kept)
==========================================  ===========  ===============================

A large capacitor on X fails because Ra's own noise then reaches the gate through the
divider of Ra and the gate capacitance (Re Z of 937 Ohm against 292 before). A larger
coupling capacitor lowers the gate impedance at 1 MHz, but it also raises the gate's share
of the tank swing, so the tunnelling current per ohm grew by about 36% from 12.4 to 24.8 pF.
The kept values take the coupling to 33 pF (four 45.45 x 121.2 um plates a side) and halve
Ra, so the gate still settles within the first window after a VTUNE step (Ra times the gate
capacitance is about 70 ns). Ra now takes about twice its former share of the tank loss.

With the blocks extracted (design of b783195) the gate shift is 6.89 mV at ff_cold, 1.74 mV
at tt, 0.85 mV at ss_cold and 0.33 mV at ss_hot, and the bias phase noise is -127.2 dBc/Hz
at ss_hot, -129.7 at tt, -131.5 at ff_cold and -134.9 at ss_cold. The varactor's capacitance
ratio is 2.71 to 2.85. ``make settle`` followed the gates for 8 us at ff_cold, code 0,
VTUNE 0.3 V. The gate ended 8.14 mV below VB's DC value, with VB itself 1.22 mV lower, so
6.91 mV from VB against the 6.89 mV that ``gate_shift`` predicts. Its approach from 0.2 us
fits one exponential of 2.2 us, shorter than the 5.8 us of ``gate_shift``'s slope, because
VB and X move on their own time constants as well.

The noise bench reads the gate gain from two short transients with a DC push of 20 nA into
each gate, not from a small-signal resonance. At the DC point the resonance follows the bare
C-V slope, 1453 MHz/V at VTUNE 0.45 V and 7 MHz/V at 0.75 V (tt), where the swing averages
the curve to 250 to 420 MHz/V. The deck leaves the prescaler's first stages off the clocks,
because their latches stopped the operating point of ``.noise`` ("Too many iterations
without convergence"). The input source of ``.noise`` needs an AC value, and after the
analysis the spectrum is in the plot before the current one. Both kit resistors make noise
in ``.noise`` (body and end thermal noise and 1/f of rhigh and rppd, listed per device with a
summary point).

The first window is now read against VB before hold. With VTUNE stepping from 0 V at hold
(a scratch copy of ``bias``), the gate sat 7.3 mV from it at ss_hot on the schematic of the
kept values.

The corner crossings (``sweeps/crossings.toml``, blocks extracted, design of b783195) find
both rows missed where the passives move against them. At ff, 1.08 V, 125 C with fast
passives the bias phase noise is -123.7 dBc/Hz (VTUNE 0.45 V, gate gain 585 MHz/V). At ff,
1.32 V, -40 C with slow passives ``gate_shift`` stops on its guard at code 0, 0.3 V: both
readings sit above the steady state (-7.0 mV drifting -0.69 mV/us, and -1.1 mV drifting
-1.22 mV/us after the push), and the line through them, taken from a copy of the deck
without the guard, ends at -14.7 mV with 11.2 us. With these capacitances the passive
network has no values left that hold both rows there, so the cure is a gate bias whose DC
resistance is not its noise, such as a slow servo onto X, or a thick-oxide varactor that
does not tunnel.

The larger coupling widens the tuning of each band. ``range`` on the extracted blocks
(b783195) gives 2.014 to 2.731 GHz at tt and 1.929 to 2.712 GHz at ss_hot, half windows of
3.63 and 2.40 band steps at tt and 3.97 and 1.67 at ss_hot (2.21 and 1.58 before), and a
search margin of 82.1 MHz at tt, 66.4 MHz at ss_hot and 79.2 MHz or more over the 8 samples.
The least amplitude fell from 454 to 429 mV (ss_hot, code 15), the share of the smaller Ra.
The search at tt (``cal``) chose code 5 with 105.5 MHz of margin, and its first window sat
5.6 mV from VB before hold.

The larger gate capacitance costs the precharge. VB must now charge 192 pF through the
replica's 20 kOhm instead of about 150 pF, and ``precharge`` reads 8.9 mV at ss_hot against
1.6 mV before. A start-up path that charges VB faster while EN is low would take it back.

Off-plate bias of the bank
--------------------------

The first drawn bank held its off plates at VMID, a shared 60 kOhm divider at VDD/2, through
one 1 um PMOS a bit whose only gate drive was VMID itself. At ss_cold that PMOS is below
threshold, so after bit 3 turned off its plates sat at -88 mV 50 ns later and -39 mV after
2 us, and at a 1.0 V swing the drain junctions of the off switches forward-biased. The bank
now gives each plate its own divider: 50 kOhm of rhigh (16.8 um) to VSS and 33 kOhm
(11.2 um) to the bit's node BIAS. Each bit's driver, an 8 um PMOS (four fingers) with its
source on VDD and a 1 um NMOS, pulls BIAS to VDD while the bit is off and to VSS while it is
on. An off plate then sits at 0.6 of BIAS behind 20 kOhm, and an on plate at VSS. The VMID
divider, its 600 fF and the 1 um PMOS are gone.

The plate starts 0.62 V from its bias when its bit turns off and settles with the divider's
20 kOhm and about 0.25 pF (the unit's 167 fF MIM to the driven tank, the switch's junctions
and overlap, and the plate wiring). rhigh is about 1.44 times its typical value with slow
passives at -40 C, which gives about 7.5 ns at ss_cold. The search changes the code on a
reference edge and opens the window two reference cycles (40 ns) later, and counting starts
two DIV8 edges after that. The plate is within 10 mV after about 4.1 time constants (31 ns),
so the two cycles that the search waits are enough and ``SETTLE_CYCLES`` stays at 2.

The ``bank_settle`` bench drives the extracted bank at the corner's largest steady swing
(code 0, 0.9 V) around VDD through 5 Ohm, moves the code from 8 to 4 through the kit's band
drivers 100 ns into the run, and reads bit 3's sixteen plates averaged over four RF periods
from 40 ns after the move, against a second run that starts at code 4. The row holds the
error within 10 mV at every corner. Three dividers were tried, each with the bench on the
extracted bank:

===========  =====================  ==================  ===================  ===============
Attempt      Divider                Error, ss_cold      Error, ff_cold_wcs   Lowest off plate
===========  =====================  ==================  ===================  ===============
1            50k to BIAS, 50k VSS   7.23 mV             7.08 mV              not recorded
2            40k to BIAS, 40k VSS   2.72 mV             2.39 mV              -77.5 mV, ss_cold
3 (kept)     33k to BIAS, 50k VSS   3.20 mV             2.83 mV              +25.5 mV, ss_cold
===========  =====================  ==================  ===================  ===============

Attempt 1 met the row, but with 28% left, because the plate capacitance and slow passives
give 8.8 ns (a schematic run at ss_cold) where 5.5 ns had been estimated. Its swings were
placeholders (1.25 V at ss_cold, 1.70 V at ff_cold_wcs), as was attempt 2's at ff_cold_wcs,
and both ran before the bench held its time step (below). Attempt 2 settled fast enough, but
at ss_cold the settled off plate swung down to -77.5 mV at 1.468 V peak differential, so a
plate at VDD/2 does not stay above VSS at the largest swing of the slow cold corner (the
plate swings about 0.82 of the tank node). Attempt 3 raises the plate to 0.6 VDD with the
same 20 kOhm. Its figures, on commit 2bf1a27, are:

============  =========  ==========  ================
Corner        Swing      Error       Lowest off plate
============  =========  ==========  ================
tt            1263 mV    0.154 mV    182 mV
ss_hot        978 mV     0.381 mV    209 mV
ss_cold       1468 mV    3.20 mV     25.5 mV
ff_cold       1619 mV    0.016 mV    127 mV
ff_hot_low    984 mV     0.001 mV    216 mV
ss_cold_bcs   1478 mV    0.030 mV    29.2 mV
ff_cold_wcs   1609 mV    2.83 mV     117 mV
============  =========  ==========  ================

The swing is read at the tank in the settled run. The bench's swing for each supply and
temperature is the larger of the corner and its crossing in the ``range`` runs of this bank,
and ``make stress`` at ff_cold (1.610 V after 200 ns). A first version of the bench let the
truncation error cut the time step after the move, which shifted that run's time grid
against the reference and read the two plates of a unit up to 0.5 mV apart with opposite
signs (2.79 and 3.52 mV at ss_cold). It now holds the step (``trtol``), and the two plates
agree within 0.07 mV. One corner takes about 45 s of CPU (ss_cold, two 141 ns transients).

The driver's PMOS carries bit 3's sixteen dividers, about 0.14 mA at ss_cold, and drops 40 mV
there (BIAS3 at 1.040 V), which moves the plates down by 24 mV. The dividers draw about
0.43 mA at code 0 and tt, and ``current`` reads 7.76 mA there against 7.37 mA with the old
bias (7.25 mA at code 15). They
add tank loss at code 0, which lowered the steady swing at ff_cold, code 0, 0.9 V in
``make stress`` from 1667 to 1610 mV. The pair then reads 1.625 V against the kit's 1.6 V,
still over. The bank's own devices stay at or below 1.440 V (an off switch's gate to its
plate). The step row (``signoff/bank.toml``) reads 56.8 fF at ff_cold, 64.4 fF at tt and
71.9 fF at ss_hot, and ``range`` at the four corners gives range_low 2.122 GHz at ff_cold,
range_high 2.715 GHz at ss_cold, 3.77 steps of overlap, 4.82 steps of fine range and 60.4
MHz of search margin at ss_hot. At the crossings range_low is 2.174 GHz at ss_cold_bcs and
range_high 2.644 GHz at ff_cold_wcs, with 35.1 MHz of search margin at ss_cold_bcs. Start-up
at ss_hot, code 15, 0.3 V takes 10.5 ns, and one ``cal`` at ss_cold chose code 5 with 80.0
MHz of margin and a first-window offset of 1.2 mV. These ran on commit 292d0e7 (``cal`` on
aed935f, the same design), with the core, bank and varactor extracted and no mismatch
samples.

Once, outside CI, the move was run for 3 us at ss_cold on the extracted bank, with the
settled run beside it (a scratch copy of the bench, before ``trtol`` was raised). Bit 3's
plates, averaged over four periods, were 379, 192, 49.1, 12.7 and 3.6 mV below the reference
5, 10, 20, 30 and 40 ns after the move, a time constant of 7.4 to 7.9 ns. From 80 ns to
1 us the mean of each unit's two plates stayed within 0.01 mV of the reference, the plates
reading 0.47 mV apart with opposite signs from the time-grid effect above. BIAS3 fell to
0.988 V at 5 ns and was back within 0.1 mV by 50 ns. Bit 2's plates reached 6 mV at 5 ns and
0.1 mV by 10 ns. The off plates of bits 0 and 1 dipped by 5.0 and 3.3 mV at 5 ns (BIAS1 by
13.5 mV) and recovered within 40 ns. Nothing moved by more than 1 mV after 100 ns, and the
settled run itself drifted by 0.4 mV over 3 us, opposite on the two plates.

Magic extracts a floating piece at one end of each rhigh body, with about 2 fF to VSS, and
signoff ties it to ground through 1e15 Ohm. The first drawn bank had the same pieces. The
planted layout fault of the bank now swaps the band bit and BIAS risers of the drivers,
since the PMOS source it used to move onto VDD is there by design.

One gate off at reltol 1e-6
---------------------------

In the CI run of 97e753f ``gate_shift`` at tt, code 0, 0.9 V read +0.03 mV on the P gate and
-4.29 mV on the N gate, although the two sides are mirror images. The same bench at
``reltol=1e-5`` (``signoff sim`` at tt, same design, outside CI) read +0.03 and +0.0004 mV
there, and moved the worst case at ff_cold by less than 0.03 mV (5.705 against 5.729 mV).
The N reading at 1e-6 is most likely a solver artefact, which may also explain the P/N
difference noted on earlier runs. The bench was left at 1e-6, because the looser setting
saved no time, and its row takes the worse gate, so the artefact can only overstate the
shift.

Corner crossings on the joined design
-------------------------------------

The block benches of ``make crossings`` were run once more on the design of 97e753f, in which
the bank's plate dividers and the new gate bias first meet (``signoff sim
sweeps/crossings.toml BENCH --corner CORNER``, core, bank and varactor extracted). Three
rows miss there, as they did on the separate branches. The bias margin is 80 mV at ss,
1.08 V, -40 C with fast passives. The bias phase noise is -123.0 dBc/Hz at ff, 1.08 V, 125 C
with fast passives. ``gate_shift`` gives no value at ff, 1.32 V, -40 C with slow passives,
because its guard stops it at code 0, 0.3 V. Everything else holds. The range reaches
2.137 GHz at the bottom (ss, 1.08 V, -40 C, fast passives) and 2.602 GHz at the top (ff,
1.32 V, -40 C, slow passives), only 2 MHz above its limit there, with at least 50.9 MHz of
search margin. Start-up takes 3.8 to 7.7 ns, the off plates settle to 2.83 mV or better,
the precharge error is at most 5.1 mV and the first-window offset at most 4.0 mV.

Model parameters from the block runs
------------------------------------

The first fit of the coil took Im(Y) = wC - 1/(wL) over 1.8 to 3.0 GHz as linear in C and
1/L, and came out with a negative shunt capacitance. The coil's series loss makes its
apparent inductance fall by 1/(1 + 1/Q^2) as Q rises with frequency, and the fit put that
slope into C. The fit now takes the C for which 1/(Y - jwC) leaves the least spread in L,
which gives 2.001 nH and 17.8 fF at tt.

The first varactor sweep ran VTUNE from -0.3 to 1.5 V, which covers gate-to-channel voltages
of -0.60 to 1.20 V. At ss_cold the gate swings to -0.617 V and at ff_cold to 1.216 V, so the
model stopped on its own guard against a swing beyond the curve. The sweep now runs from -0.7
to 1.9 V (53 points of an ``.op`` and a one-point ``.ac``, under 3 s).

The first noise deck read the flicker corner from the noise current at the tank port of the
whole front end. Below 100 MHz that current is the coil's series resistance seen as a Norton
source (4kT/R, about 75 pA per root Hz), so it said nothing about the pair. The corner now
comes from the core alone, its drains held at VDD by noiseless 10 Ohm loads. The pair's
minimum-length devices then give 11.7 MHz at tt, which costs about 11 dB at 1 MHz in
Leeson's formula and leaves the estimate at -112.9 dBc/Hz, short of the stretch aim of
-115 dBc/Hz. Leeson's fc is the corner of the phase noise, which in a balanced pair is
usually well below the devices' own corner, so this figure is pessimistic. ngspice cannot
show by how much.

Below about 300 kHz the estimate is set by the varactor's control voltage, not by the tank.
The mean gate against the channel carries 0.72 uV per root Hz at 10 kHz and 1.87 nV at
1 MHz at tt, most of it the replica's and the bias copy's flicker noise on VB, which reaches
both gates alike. Inside the PLL's loop bandwidth the loop removes it.

With these parameters the model agrees with the whole IP (16 codes at VTUNE 0.6 V, core,
bank and varactor extracted) within 0.55% at tt, 0.50% at ss_hot, 0.93% at ss_cold and
0.63% at ff_cold (``signoff sim signoff/nartune.toml agree`` at each corner, commit
c265f8e). A check of all 48 points of the range run of 97e753f against the same model
gave at most 0.55% at tt and 1.15% at ss_hot (code 15, 0.3 V), so the ends of the VTUNE
window agree less well than its middle at the slow hot corner.

Logic bench around the model
----------------------------

The self-checking bench (``tb/nartune_cal_tb.sv``, run by ``make -s logic-bench``) now runs
three kinds of case in one Icarus run and prints one ``failures`` figure over all of them. A
case that fails is printed with FAIL, counted, and named again on a ``misses:`` line.

=========== =================================== ============================================
Kind        Input                               Checked
=========== =================================== ============================================
directed    ``tests/cases/search_cases.txt``    code, count and codes tried, exactly
event       ``tests/cases/search_events.txt``   the same, after a second start or a reset
model       ``build/logic/model_CORNER.txt``    code among the right ones, count, margin
=========== =================================== ============================================

For the model cases, ``make logic-model`` runs ``python3 -m nartune.model table`` at tt,
ss_hot, ss_cold and ff_cold on the cells netlist in ``SIGNOFF_NETLIST`` (``MODEL_NETLIST``
overrides it, and the target stops with an error when neither is set or the file is
missing). Its tables are written under ``build/logic/model/`` and made afresh on every run.
``nartune.logic_cases`` turns each table into one case line with its right codes, which are
the codes that the search rule can end on for that table at 0.6 V (``reachable_codes``),
because a window reads floor(f / 25 MHz) or one more depending on DIV8's phase. The table at
0.6 V drives the bench's DIV8. The bench then checks that the chosen code is one of the right
ones, that its count is one of the two readings of its frequency, and that 2.4 GHz lies
inside the model's band from 0.3 to 0.9 V at that code. It prints that margin on each case
line and the least one as ``model_margin_mhz``. A missing, short or repeated line in a table
stops the run with an error before the bench starts.

The model itself was not yet on this branch, so the model cases were run only against a
stand-in that printed linear bands. No margin from those runs is a figure of the design.
With the stand-in, ``make -s logic-bench`` took 1.4 s of wall time and 1.0 s of user CPU,
most of it the Python start-up of the stand-in and the four ``nartune.logic_cases`` runs.
Icarus took about 0.1 s for both compiles and both runs.

A second start during a search abandons it. The band goes back to code 8 at once, ``hold``
stays high and ``done`` low, the counter is cleared, and a whole new search follows, so the
result is that of an undisturbed search. We kept this behaviour because a PLL that raises
start again wants a fresh search, and hold stays high throughout, so VTUNE stays at 0.6 V
and ``ready`` is still valid. The case ``restart_in_window`` raises start again in the second
window (codes tried 848465, code 5, count 97). Once, outside CI, a scratch event file raised
start and asserted reset at every reference cycle from 3 to 90 after the first start (commit
662acac, table of ``typical``). Every one of the 176 runs ended on code 5 with count 97,
1657 ns after the last start, the same as an undisturbed search, including the 48 whose event
fell between two windows.

The case ``reset_in_window`` asserts ``rst_n`` for two reference cycles in the third window.
Every output must be at its reset value (band 8, hold and done low, count 0) 1 ns after
reset is asserted and again four cycles after release, and a following start must give the
undisturbed result. Both event cases also check that the window was open at the event.

The planted logic fault (``tests/faults/cal_next_trial_from_result.patch``) builds the next
trial code from ``result`` instead of ``result_next``, so a bit kept in one trial is missing
from the next trial's code. On a scratch copy with the patch applied and the stand-in model,
``signoff sim signoff/nartune.toml logic --corner tt`` read 12 failures in 17 cases, and 0 on
the same copy without the patch. In both copies the bench's ``no_corners`` line had been
replaced by the ``cell`` list of ``drift``, so that signoff gave it a cells netlist.

Icarus 13 reads ``"\r"`` in a string literal as a plain r, so the bench's word splitter
compares characters with their codes. It also takes no unpacked arrays or ``ref`` arguments
in tasks and functions, so the model tables sit in module-level arrays.

The band search through the OpenROAD flow
-----------------------------------------

``nartune_cal`` goes through the stock OpenROAD-flow-scripts on ihp-sg13g2 with the
configuration in ``flow/`` (``make flow``, or the ``flow`` bench). The flow reads the RTL
through Yosys' own ``read_slang``, times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners in every session, and applies a 5% derate, early and late. The reference
clock is 20 ns and DIV8's output 2.5 ns, the divided 3.2 GHz worst case. The only exception
is a false path from the ``edge_count`` registers to ``clk_ref``, because the count has
stopped two DIV8 edges after the window closes and is read two reference cycles later. The
window synchroniser and the counter's clear go the other way with no exception, so they are
timed as if the two clocks were related, with 2.5 ns from a reference edge to the next DIV8
edge. The input and output budgets are 4 ns of the reference period (0 ns at least), counted
from the mean clock arrival at the registers once the tree is built. No clock uncertainty is
set.

The run of the ``flow`` bench (``signoff sim signoff/nartune.toml flow``) on 8164d37 gave
these figures after routing, from OpenRCX parasitics of the routed layout:

======  ================  ==========================  ===============  ==========================
Corner  Setup slack (ns)  Worst setup path            Hold slack (ns)  Worst hold path
======  ================  ==========================  ===============  ==========================
slow    0.758             ``edge_count`` bit 0 to 7   0.126            ``start`` to ``start_seen``
fast    1.814             ``edge_count`` bit 0 to 7   0.053            ``start`` to ``start_seen``
======  ================  ==========================  ===============  ==========================

The worst setup path is the carry of the 8-bit counter in the DIV8 domain. The worst hold
path is the ``start`` input with its 0 ns minimum budget. Detailed routing ends with no
violation. The block has 457 cells (63 flip-flops, fillers not counted) on 6731 um2 of cell
area, in a core of 15807 um2 and a die of 26268 um2 (162 um square, with the 17.5 um margin
that the kit's ring needs). The run took 2.1 minutes and 2.6 user CPU minutes on two
threads. The figures are the flow's own OpenSTA sessions. No sign-off timing or DRC is run
on the layout, and the flow's ``make lvs``, which fails as installed, was not tried.

The derate is read back rather than typed. After the final report the flow measures the
worst setup path of the slow corner with its constraints and again with the derate removed.
The data delay grew by 5.000% and the capture clock shrank by 5.000%.

These failures were met on the way:

- At 30% utilisation the first run took 476 s of user CPU time, 424 s of them in detailed
  routing, before it stopped in the final report (below). One Metal3 spacing error between ``clk_div`` and VDD beside the
  ``clk_div`` pin stayed through the stubborn-tile iterations until the 19th. At 55% and a
  placement density of 0.75 the first iteration had 172 errors in the crowded cells and two
  self-spacing errors on ``edge_count[1]`` outlasted the fifth iteration (259 s in all, 187 s
  routing). At 40% and 0.55 the router is clean after its fourth iteration and the whole
  flow takes about 150 s. A second run of the same settings gave the same slacks.
- The first per-corner report called ``sta::worst_slack_corner``, which this OpenSTA does
  not have, and the final report stopped. It now uses ``sta::worst_slack -corner``.
- The final report draws its pictures through Qt, which created ``/tmp/runtime-root``, and
  Yosys rewrote its history under ``~/.local/state``. The script now points
  ``XDG_RUNTIME_DIR``, ``XDG_STATE_HOME`` and ``TMPDIR`` (for Yosys' ABC) into the run folder.

Some settings differ from the flow's defaults for reasons that were read, not met. The
platform gives ABC the first period of the SDC, which is the 20 ns reference, so
``ABC_CLOCK_PERIOD_IN_PS`` is 2500. The fill cells exclude the decaps and are placed ahead
of detailed routing. Timing repair after the clock tree is skipped and run again from
``POST_CTS_TCL`` after the SDC is sourced on the built tree, since the port budgets follow
the tree. The clock tree uses clusters of 8 (the Liberty's fanout limit) and a buffer
distance of 100 um, and the tracks sit on the cells' own grid (0.48 um by 0.42 um) with a
global-routing layer adjustment of 0.3.

Search result read from the last trial
--------------------------------------

In every CI run so far the ``cal`` bench reported code 7 at tt with 36.6 MHz of margin,
while the search rule on the ``range`` frequencies and the logic bench around the model
both gave codes 5 or 6 with more than 80 MHz. A copy of the bench that also wrote the count
bus, the band pins and DIV8 showed the trials of the search at tt: code 8 at 2323 MHz counted
93, code 4 at 2463 MHz counted 98, code 6 at 2392 MHz counted 96 and code 7 at 2359 MHz
counted 94. The search therefore kept 6, and the pins went from 7 to 6 on the edge that
raised ``done``. The bench read the code 1 ns before ``done`` rose and stopped the run at
``done``, so it read the last trial, not the result, and measured the margin of the wrong
code. The logic was right and only the bench was wrong. It now runs 2.5 ns past ``done``
and reads the code 2 ns after it.

Datasheet curves
----------------

The datasheet's curves are drawn by ``doc/curves.py`` from one run's folder (``make plots
RUN=build/signoff/nartune``), one sub-command a curve. Each reads its bench's logs and
checks them against the rows of ``spec/values.csv`` before it draws (a range log against
range_low and range_high, a model log against phase_noise, the agreement bench's saved
parameters against the model frequencies that the same bench printed). Which blocks were
extracted is read from each run's ``cells.spice`` and goes into the title. A missing file,
an unparsed line or a figure that disagrees with its row stops the curve with an error
before anything is written.

The start-up bench now ends with a sampled trace: the largest ``|TANKP - TANKN|`` and the
highest DIV8 in each 0.25 ns window from 4 ns to the end of the run, with time counted
from EN's midpoint at 5.05 ns. The lines carry no ``=``, so they are not figures. A window
whose measure fails prints ``startup_sample_failed``, which the generator refuses. The loop
added 5.2 s of CPU time to the run at tt, code 15, 0.3 V (42.4 s against 37.2 s, one run of
each), and about 1.3 CPU minutes over the 16 runs of a whole ``signoff run``, going by their
1082 windows. The drift bench prints the frequencies behind its margins
(``f_c6_v30_125c_mhz`` and so on) from the runs it already makes.

The first curve of frequency against VTUNE came to 133 kB from matplotlib, because of its
16 anti-aliased colours. The generator now reduces every PNG to a 64-colour palette, which
brings that curve to 30 kB.

The first curves came from one ``signoff sim`` of ``range agree startup drift model`` at the
rows' own corners on the benches of commit 5fee74a (core, bank and varactor extracted, no
mismatch samples, 1793 s of CPU time). Three things showed there that no row judges:

* At ss_hot, code 15, the startup_chain figure is a DIV8 edge that does not come from the
  tank. At 0.3 V DIV8 rises 3.13 ns after EN, with the tank at 1.7 mV peak differential,
  and stays high until 10.6 ns, from where it follows the tank at about 0.2 V. At 0.9 V
  the edge is at 3.13 ns as well, with the tank at 4.2 mV. The row still holds with the
  later edge, but its figure understates the chain's start-up there. In every other case
  the first edge comes with the tank at 51 mV or more (ff_cold, code 15, 0.3 V, then 76 mV
  at ss_hot, code 0, 0.3 V).
* DIV8 is not settled before EN either. In the first window (1 ns before EN) it reads low
  at tt and ss_hot, 1.36 V at ff_cold and 0.73 V at ss_cold, and it then rises to VDD at tt
  and falls to 0 at ff_cold while EN is still low. The bench arms its DIV8 edge only after
  EN, so these moves do not enter its figure.
* The model is held to the whole IP at 0.6 V only (agreement, 0.93% at worst, at ss_cold).
  Against the range bench at 0.3 and 0.9 V it is off by up to +1.15% (ss_hot, code 15,
  0.3 V) and +0.97% (ff_cold, code 0, 0.9 V).

First DIV8 edge before the tank ran
-----------------------------------

The start-up traces that the curves draw showed that at ss_hot, code 15, DIV8 rose 3.13 ns
after EN while the tank was still at 1.7 mV (0.3 V) and 4.2 mV (0.9 V), and stayed high
until the tank took it over near 10.6 ns. The prescaler's latches settle from their DC state
there, so ``startup_chain`` measured an edge that the tank did not cause and read 3.1 ns.
The bench now counts the first DIV8 rising edge after the tank has reached 300 mV. At
ss_hot, code 15, 0.3 V it reads 12.45 ns (``signoff sim`` at that corner, extracted blocks),
against the limit of 100 ns.

Synthesis hung under a clean environment
----------------------------------------

Under ``env -i`` with only PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE and an empty HOME, as CI
starts, the ``flow`` bench stopped in Yosys's first ABC pass 3 times in 3. Both processes were
asleep, Yosys reading ABC's output and ABC waiting on its input, although ABC had written its
netlist and printed its end marker. The cause is the terminal width. With TERM unset, ABC's
readline takes the terminal as 80 columns wide, and when it echoes Yosys's ``source
.../yosys-abc-XXXXXX/abc.script`` line, which is longer than 80 columns under the flow's
scratch folder, it scrolls the line sideways. Yosys then never finishes reading. On a
3-gate design under ``env -i`` a TMPDIR of 35 characters passed and one of 37 hung, and
``COLUMNS=400`` or ``TERM=xterm`` removed the hang. A full login session sets TERM, and the
180 direct runs used ``/tmp``, which is why they passed. We have not found the line of Yosys
0.69's reader that trips on the scrolled echo.

``flow/run.py`` now sets ``COLUMNS=4096`` and runs ``make synth`` alone first, with stdin
from ``/dev/null``, in its own process group and with a 60 s limit, so that a hang fails in a
minute with its reason. Under the ``env -i`` command the flow bench then passed twice in 2
(159 s and 128 s, synthesis about 1.8 s). A copy without the ``COLUMNS`` line stopped after
60 s with "synthesis did not finish within 60 s" and left no process behind.

A steered tail burned its whole range
-------------------------------------

The first cut of the segmented tail steered every segment between the pair's TAIL node and
a DUMP node, so that no mirror drain would move when a bit changed. An unselected segment
then still ran its current, into DUMP. At tt the search kept tail code 14 (about 4.9 mA),
but the core drew the whole 8 mA, and ``current`` read 10.41 mA at code 0 against the 9 mA
limit. Only EN now steers between TAIL and DUMP. A segment whose bit is low is open and
draws nothing, so its drain falls to VSS and its turn-on kicks the mirror gate, which the
filter capacitor must hold down (the ``tail_settle`` row judges that kick). With the bits
gated by EN in kit and2 and nor2b cells ``current`` read 7.26 mA at tt on the schematic.
While EN is low the selected segments run into DUMP.

Tail drivers cost a third of every step
---------------------------------------

``cal`` at tt took 27.5 CPU minutes on the schematic, against about 14 minutes before the
amplitude loop, because a whole-IP time step had become much dearer. A 60 ns run of the
whole IP at tt took 41.5 s of analysis, and the same run took 37.5 s without the detector
and 24.9 s with the twelve kit gates of the tail drivers replaced by fixed levels. The design
before the loop took 27.5 s for the run. Each gate is six PSP devices, and their outputs sit
on wide switch gates that couple to the TAIL node's swing.

The core now has one EN steering pair after a shared node (SUM), and one switch a segment
from its mirror drain to SUM, whose gate the tail pin drives directly. The minimum part has
an always-on switch of the same density, so every mirror drain sits at the same voltage.
Only EN keeps its two kit drivers. The 60 ns run then took 28.6 s with the detector. The
price is a second switch in the tail's path, about 50 mV at 8.5 mA, which the switches'
63 to 74 um a mA keep close to the old single enable switch's drop.

Tail code in every bench
------------------------

Each bench that measures a frequency, a swing or a current finds its tail code first, by the
search's rule: band code 8 and VTUNE 0.6 V, a trial code = kept | bit from 16 down to 1, a run
from the DC state with a 1 pC kick to 18 ns, AMP_HIGH read at 17.5 ns after the comparator's
first decision at 15 ns, and the bit kept while AMP_HIGH is low. ngspice's ``source`` of a
file of control lines loads that file as a new circuit, so the loop cannot be shared between
decks and each deck carries its own copy. The Python benches share ``blocks.tail_code``,
which runs the same deck once a trial. At tt the loop found code 14 in ``range``,
``current`` and ``bias``.

Tail mirror ratio over the corners
----------------------------------

The first cut of the segmented tail took its gate from a reference diode of 2 um length
while the tail devices were 0.5 um long. The two lengths have different thresholds, and in
weak inversion the ratio then ran from 0.71 to 1.13 of its tt value (a 400 um device gave
1.86 mA at ss_cold against 2.61 mA at tt). A reference diode of the tail's length (16 um by
0.5 um) holds the minimum part within 2.38 to 2.52 mA over the corners. The varactor-bias
copy must still be large to match (J1), so it is three 11.8 um by 0.5 um devices in series,
17.7 um2 in all, which keep the short-length threshold of the reference. It sources 24.8 uA
at tt (22.6 to 25.8 uA over the corners). A reference of two diodes (a 2 um diode, its copy
and a PMOS mirror into a 0.5 um diode) was tried in a scratch copy and gave +13% at ff_cold
and -18% at ss_cold at tail code 12, so it was not kept.

Mirror-gate filter and power-up
-------------------------------

A bypass across the filter resistor, an NMOS closed while EN was low, was meant to let the
mirror gate charge quickly at power-up. It left the tail 3.35% high 20 ns after EN, because
gate tunnelling holds the filtered gate 1 to 3 mV below the diode in the settled state and
the bypass removed that offset until the filter relaxed again. The bypass was removed, so
EN must now wait for the filter. The tail comes within 1% of its final value 52 to 87 us
after IREF (0.1% after 75 to 124 us), slowest at ss_cold. A filter of 110 kOhm and 80 pF gave
67.7 pA/rtHz of tail noise at 1 MHz. With 100 kOhm and 113 pF it gives 58.7 pA/rtHz, because
at 1 MHz the resistor's noise at the gate falls as sqrt(4kT/R) / (2 pi C f), so the capacitor
sets it. With the resistor made noiseless in a scratch copy the figure fell to 50.6 pA/rtHz.

Detector: the comparator never tripped
--------------------------------------

The first comparator never tripped at any tail code. Its input stage kicks back charge at
each decision, and the threshold node, behind 6.9 kOhm of rppd, fell by about 250 mV while
the low-impedance replica moved by 45 mV. Both inputs now have the same rppd and 216 fF, so
the kick is common mode and the followers' ripple is filtered as well.

Detector: trip rose with temperature
------------------------------------

At ss_hot the trip rose by 16%. The followers conduct only near the peaks of the swing, and
the extra gate drive that they need there grows with temperature, so the held level fell
from 0.693 to 0.652 of the single-ended swing. The replica follower now runs at three times
the followers' mean current density, so its own extra drive grows the same way. Once the
density was 1x (-6% at ss_hot), then 4x (an overshoot), then 3x (about +2%). It costs 100 uA.
The replica's gate also takes the tank's mean through 2 x 20 kOhm of rhigh instead of VDD,
because the coil's DC drop puts the tank's mean up to 11 mV under VDD at ss_hot.

Detector: hold settling and offset
----------------------------------

With a 3.75 pF hold capacitor the comparator's first decision from the DC state was 3.2 to
4.4% of the threshold off, and a falling step 3.5% off. With 1.2 pF it is within 0.9%, and the
input filter takes the larger ripple. Input devices of 4 um2 with a minimum-size latch gave
about 3.3% sigma of trip. With both areas four times larger it is about 2.4% (8 samples of
``detect_trip``), still above the 2% at 3 sigma of the budget. The largest part left is
probably the threshold current's copy against the core's reference diode, about 1.6% by
estimate, which no run has separated.

Logic: amplitude search
-----------------------

Icarus refused ``state <= cond ? MEASURE : WAIT_READY`` with an explicit-cast error, so the
choice is an if and else. The bench's check that the tail stays frozen through the band
search failed the restart and reset cases at first, because its flag was not cleared at the
event. One planted bug meant to move the tail after the amplitude search changed nothing the
bench could see, and was replaced by one that moves it during the band search, and by a wrong
reset code.

A lossy coil no longer shows in the phase noise
-----------------------------------------------

The planted coil fault gives each half of the coil the whole coil's loss, so Q falls from 10
to about 5. Before the amplitude loop it took the model's phase noise at 1 MHz past
-108 dBc/Hz. With the loop the search makes up for the loss with the tail. In a whole run of
the ``nartune`` benches (core schematic, bank and varactor extracted) the model's tail code
went from 15 to 31 and its phase noise only from -113.8 to -110.7 dBc/Hz, so the
``phase_noise`` row no longer caught it. At tail code 31 the IP draws 10.24 mA at tt
(``current`` on a patched copy, schematic), over the 9 mA row, which now catches the fault.

Precharge read at the time EN may rise
--------------------------------------

The tail's gate filter makes EN wait 90 us after IREF, so the varactor gates have until then
to reach their bias, and ``precharge`` now reads the gate at 90 us instead of 20 us. At 20 us
the new core's copy left the gate 12.9 to 13.5 mV from its bias at ss_hot (8 samples), and at
90 us it is within 0.03 mV at every corner. A 90 us run of the whole front end took about ten
CPU minutes, because the many slowly charging nodes held the step near 0.7 ns. The bench now
holds only the blocks on the bias path (coil, core, varactor and their drivers), because with
EN low the bank and detector sit still on the tank. The clock path does not sit still: with
EN low its prescaler runs by itself (datasheet, Known limits). It is left out because the
prescaler reaches the tank only back through the buffer's drivers and inverters and their
coupling capacitors; no run with it in place was made. All 12 runs then take 44 CPU
seconds.

Comparator tail node floating
-----------------------------

``bias_noise`` at ff_cold stopped at the first time point of a transient with "timestep too
small" at the comparator's tail node. While CLK is low the tail device is off and the node
has no path but the input pair. A 1 um PMOS now holds it at VDD while CLK is low, as the
latch's other internal nodes are held. The bench then gave -127.4 dBc/Hz at ff_cold, and
``ampsearch`` found codes 15, 31, 3 and 9 at tt, ss_hot, ff_cold and ss_cold with swings of
0.84 to 0.91 V.

DIV8 running while EN is low
----------------------------

The datasheet said that DIV8 runs once the tank swings. With IREF on and EN low, the
buffer's self-biased inverters hold CLKP at the prescaler's trip point, and the TSPC
prescaler runs by itself. A scratch copy of the ``startup`` deck that
``signoff sim signoff/nartune.toml startup --corner tt --at code=0 --at vtune=0.9`` wrote
(core, bank and varactor extracted), with EN raised at 305 ns in place of 5 ns, gave 36
rising DIV8 edges between 50 and 305 ns, about 140 MHz, with CLKP at 0.60 to 0.63 V and the
tank at 0.22 mV. From that state, with the prescaler running, the tank reached 300 mV
5.04 ns after EN and the first DIV8 edge after it came at 6.05 ns, against 4.75 and
6.13 ns in the stock run from the DC state. No circuit was changed: the datasheet now says
that DIV8 activity does not show that the tank is running, and that EN does. The scratch
deck is not part of the project, and no other corner was run.

TopMetal2 stripes over the coupling plates
------------------------------------------

The kit's recommended rule TM2.bR asks 5 um beside a TopMetal2 line wider than 5 um where
the two run side by side for more than 50 um. The stripes over the varactor's coupling
plates had been 21 um wide and 0.5 um in from each plate's edge, 2.45 um apart on a plate
and 3.0 um across the 2 um gap between plates: 14 gaps under the rule. The cause of the
miss is that the kit's KLayout deck, which the sign-off runs, reports no TM2.bR gap in
them, nor for two 21 um lines 3 um apart over 120 um drawn to try it, apart or joined at
one end. The fix: the stripes are 18.6 um wide and 1.55 um in, 5.15 um apart on a plate
and 5.1 um across plates, and ``nartune/wide_space.py`` checks the rule in pytest on every
drawn block, with the old stripes planted as a fault of ``signoff/varactor.toml``. The
varactor's own run (``signoff run signoff/varactor.toml``) reads a capacitance ratio of
2.731 at ss_hot against 2.715 with the old stripes, and 2297.96 fF of wiring against
2302.11 fF.

Runs outside CI
---------------

J1 asks for ``range`` with 8 samples at ss_hot once. On the schematics of commit ab52367
(every block a schematic, ``signoff sim`` with 8 samples at ss_hot) the upper half window
spanned 1.79 to 2.07 band steps over the samples, the band overlap 4.19 to 4.30 steps, the
search margin 89.6 to 97.2 MHz and the least swing 0.71 to 0.74 V, and the amplitude search
ended at the top code, 31, in every sample. VB spread with a sigma of 9.9 mV over the 8
``precharge`` samples at ss_hot, about what it was with the small copy (9.7 mV), so the copy
is not what sets VB's spread.

The varactor gates are the varactor's slowest nodes. ``make settle`` (core, bank and
varactor extracted, design of 41fee0f with the stripes above) followed them for 8 us at
ff_cold, code 0, VTUNE 0.3 V, from EN at the DC state; it took 46 minutes and 46.5 user CPU
minutes on one thread. The TANKP gate sat 7.58 mV below VB's DC value at 0.2 us, 5.50 mV at
4 us and 4.41 mV at 8 us, and the TANKN gate 4.44 mV at 8 us. VB itself had moved 0.77 mV
down by then, so the gate stood 3.64 mV from VB and was still closing. A single exponential
through the readings at 4, 6 and 7.98 us has a time constant of 6.0 us, near the 5.9 us
that ``gate_shift`` fits at ff_cold, and ends about 2.5 mV from VB if VB stays at its 8 us
value, against the 1.22 mV that ``gate_shift`` reads in the CI run of 41fee0f; both are
under the row's 10 mV, and the gap between them was not traced. The first attempt stopped
at once with an unknown subcircuit ``amp_detect``: ``sweeps/settle.toml`` listed the cells
from before the amplitude loop, and now lists the detector as ``signoff/nartune.toml``
does. ``sweeps/vtune.toml`` lists the same older cells and was not run.

The mirror gate's filter is the core's slowest node, with a time constant near 11 us. One
run of the core alone, its tank driven at 0.9 V peak differential, followed the tail for
12 us after a step from code 12 to 16 at tt. The tail moved from 5.4005 to 5.3937 mA
(-0.13%) and the mirror gate fell by 41 uV, still moving, most likely the swing's onset at
the start relaxing. Several time constants were not run, because 30 us of this run takes
about two hours.

The corner crossings were rerun for start-up, the amplitude search and ``range``. At
ff 1.32 V -40 C with slow passives the detector's threshold rises with rppd (0.43 to 0.44 V
against 0.37 V at ff_cold) and its sine-drive trip reaches 1.13 V, so the search kept tail
code 29 and the swing settled at 1.40 V at code 8 and 1.61 V at code 0. That crossing is in
``signoff/pending`` with its figures.

``stress`` at ff_cold found the TSPC prescaler's devices worst (1.574 V across one NMOS,
independent of the tank), and the pair below them. From EN at the reset code through the
amplitude search the worst was 1.566 V.
