Nartune datasheet
=================

Nartune is a 2.4 GHz LC VCO with its own amplitude and band search, for the clock PLL of
an accelerator chip on IHP SG13G2. It runs from 1.2 V thin-oxide devices only. After a
start-up search of about 2 us, the tank swings within 0.45 to 1.5 V peak differential and
2.4 GHz lies inside the PLL's locked window of VTUNE (0.3 to 0.9 V) at any process corner
from 1.08 to 1.32 V and -40 to 125 C.

The core, bank and varactor are drawn, and every whole-IP figure below is simulated on
their extracted netlists (capacitance only) with the coil, detector, buffer and prescaler
as schematics. Each drawn multi-finger device is simulated as one kit device with its ``ng``
fingers, as drawn, and the kit's model gives such a device the outer fringe capacitance of
one finger. With every finger simulated as its own device, as Magic writes them, the tank
carries more capacitance and code 0 at 0.9 V falls below 2.6 GHz at the slow corners. A
model in Python, whose parameters come from block runs at the same corner, gives the
phase-noise estimate and the frequency of every code, and the band search logic goes
through the kit's stock OpenROAD flow.

Operation
---------

The core is an NMOS cross-coupled pair on a centre-tapped 2 nH coil whose centre tap
sits on VDD. Its tail is an NMOS mirror of a 100 uA reference at IREF, made of a minimum
part of 2.8 mA and five binary segments of 0.16 mA a step (tt), so the tail code
TAIL[4:0] sets 2.8 to 7.8 mA. The mirror's gates sit behind 100 kOhm of rhigh and 113 pF of
MOS capacitance, a corner near 14 kHz that keeps the reference's own noise out of the tank.
Each segment switches onto a shared node, and EN steers that node's current either into the
pair or into a dump device held near the pair's tail voltage, so enabling the core moves no
mirror drain. A segment whose bit is low is open and draws nothing. A 4-bit bank of 15 equal switched cap_cmim units sets the band. Each unit
is two capacitors and a differential NMOS switch. Each plate has its own rhigh divider,
50 kOhm to VSS and 33 kOhm to its bit's node, which an 8 um PMOS pulls to VDD while the bit
is off and an NMOS pulls to VSS while it is on. An off plate therefore sits at 0.6 VDD
behind 20 kOhm, high enough that it stays above VSS at the largest swing of the slow cold
corner, and it settles within the two reference cycles that the search waits after a code
change. Code 0 is the highest band.

Fine tuning uses two inversion-mode NMOS varactors, AC-coupled to the tank through
33 pF of cap_cmim, with their sources and drains on an inner VTUNE node behind 50 Ohm
and 20 pF (a pole near 160 MHz, inside the IP). Each gate reaches its bias through 2 kOhm
of rppd to a node X held near AC ground by 3 pF, and from there through 180 kOhm of rhigh to
VB, so nothing that could rectify the RF swing touches a gate. The gates' tunnelling current
flows through these resistors, and their noise reaches the gates through the coupling
capacitors, so the values are a balance between the gate shift and the bias noise. VB comes from a
diode-connected replica of the varactor device on rppd, fed with 25 uA from the core, so
the middle of the C-V curve tracks the threshold and sits near VTUNE = 0.5 V at every
corner. A thin-oxide NMOS capacitor of 120 pF holds VB.

A PMOS switch joins each gate's 2 pF node to VB while EN is low or ``hold`` is high
(a kit nor2b gate makes the control from EN and HOLD). While EN is low this precharges
the gates, and while the search runs it shares any displacement of the gates, such as
the one that the VTUNE step at ``hold`` couples in, with the 120 pF reservoir within
tens of ns. Once ``hold`` falls the gates are free and relax with a time constant of 6 to
12 us over the corners, as any AC-coupled varactor does inside a PLL.

Two AC-coupled self-biased inverters and their drivers turn the tank swing into the
full-swing CLKP and CLKN. CLKP drives three TSPC divide-by-2 stages (DIV8), and CLKN a
copy of the first stage so that both tank nodes see the same load.

Power-up and timing
-------------------

The supply comes first, then IREF. EN may rise once IREF has run for 90 us, because the
mirror's gate filter settles to 1% of the tail in 52 to 87 us over the corners, and VB
charges its 120 pF reservoir and the varactor gates from the 25 uA copy within the first
20 us. At the reset tail code the tank reaches 300 mV peak differential within 27.8 ns of EN
at the slowest case (ss_hot, code 15, VTUNE 0.3 V, the ``startup`` row of the run in
``README.md``), and from then on the tank drives DIV8. DIV8 also runs by itself while EN is
low: with IREF on, the buffer's self-biased inverters hold CLKP at the prescaler's trip
point and the TSPC prescaler runs on its own, so DIV8 activity does not show that the tank
is running. The PLL's controller then releases ``rst_n`` and pulses ``start``,
forces VTUNE while ``hold`` is high, and asserts ``ready`` once VTUNE has settled.
When ``done`` rises, ``band`` holds the chosen code and the PLL may close its loop.

==============================================  ===========  ====================================
Requirement                                     Value        Reason
==============================================  ===========  ====================================
IREF at 100 uA before EN rises                  >= 90 us     the tail's gate filter settles
``rst_n`` released                              on clk_ref   the logic has no reset synchroniser
``ready`` after ``hold`` rises                  >= 150 ns    gates settle after the VTUNE step
VTUNE while acquiring                           0 to VDD     the 0.3 to 0.9 V window is for lock
==============================================  ===========  ====================================

The amplitude search takes 12 reference cycles after ``hold`` rises, and the first band
window opens once it is over and ``ready`` has passed its synchroniser, 4 reference cycles
after ``ready`` at the earliest. ``start`` is taken as synchronous
to clk_ref. A second ``start`` during a search abandons it and starts again from code 8, and
``rst_n`` asserted at any time returns every output to its reset value (band 8, tail 11,
``hold``, ``done`` and ``count`` low), as the logic bench checks.

Amplitude loop
--------------

With a fixed tail the swing would span nearly 4 to 1 over process, supply, band code and
VTUNE, from 0.43 V at ss_hot, code 15, to 1.61 V at ff_cold, code 0, where the pair would
see more than the kit's 1.6 V. The logic therefore sets the tail once at power-up and
freezes it with the band code. A continuous loop would keep moving the tail current, and
through the varactor's C-V spread the frequency, while the PLL runs.

The detector (``amp_detect``) has two NMOS source followers on TANKP and TANKN onto a
1.2 pF hold capacitor, which a 50 uA copy of IREF bleeds, so the held level follows a
falling swing within a few ns. The bleed current through 6.9 kOhm of rppd sets the threshold.
A replica follower at the tank's own mean (taken through 2 x 20 kOhm of rhigh) gives the
reference level. A clocked comparator decides on each rising edge of clk_ref, and a latch of
kit cells holds the decision as AMP_HIGH until the next edge. AMP_HIGH is high when the swing
is above the threshold, about 0.85 V peak differential at tt. The detector draws 211 uA and
puts 28.6 fF on each tank node.

After ``start`` the logic holds band code 8, waits 2 reference cycles for VTUNE to settle
at 0.6 V, and then runs a successive approximation of the tail code from the top bit down.
Each trial code is set on a rising edge of clk_ref, the comparator decides on the next
edge, and the logic reads AMP_HIGH on the edge after that, so a bit takes 2 cycles and the
search 12 cycles in all. A bit is kept while AMP_HIGH is low, so the search ends on the
largest code whose swing is still under the threshold. The search runs in the wait between
``hold`` and ``ready``. With ``ready`` 150 ns after ``start`` (the logic bench's
``ready_150``) the band search ends 60 ns later than it would without it.

Before the first search, and after a reset, the tail code is 11 (4.9 mA at ff_cold). The
reset code is chosen so that the swing from EN until the search is over stays within the
stress limit at ff_cold, code 0, VTUNE 0.9 V, and start-up at ss_hot still takes 27.8 ns.

============================  ==================  =============================================
Item                          Value               Source
============================  ==================  =============================================
Tail code range               0 to 31             2.8 to 7.8 mA at tt, 3.0 to 8.3 at ff_cold
Tail step                     0.16 mA (tt)        4.8% of the least searched current (ff_cold)
Swing at code 8, 0.6 V        0.84 to 0.93 V      ``ampsearch``, every corner
Swing, codes 0 and 15         0.69 to 1.15 V      ``range``, 0.3 and 0.9 V, every corner
Largest device voltage        1.578 V             ``stress``, EN through the search
Tail after a step             0.66% worst         ``tail_settle``, against 1%
============================  ==================  =============================================

The temperature still moves the swing after calibration, because the codes stay frozen.
The ``drift`` bench takes the codes that the searches find at 27 C and runs the chosen band
at VTUNE 0.3 and 0.9 V at -40 and 125 C. The swing then spans 0.61 to 1.28 V, inside the
0.45 to 1.5 V that the rows allow. A tail whose minimum part rose with temperature like the
coil's loss would widen that margin, at the cost of a temperature-dependent reference.

Band search
-----------

The PLL pulses ``start`` and then forces VTUNE to 0.6 V while ``hold`` is high. Once it
asserts ``ready`` (VTUNE settled, and EN high so that the tank drives DIV8), the search
tries codes 8, then 4 or 12, and so on. For each trial it waits 2 reference cycles, counts
rising DIV8 edges over 16 cycles of the 50 MHz reference (96 counts at 2.4 GHz), and keeps
the bit when the count is 96 or more. At the end it takes whichever of c and c + 1 counted
nearer 96, so four windows are enough, and a fifth is spent only when every trial was
rejected. Then ``hold`` falls and ``done`` rises. The logic bench (``tb/nartune_cal_tb.sv``
in Icarus on the cases of ``tests/cases/search_cases.txt``, as ``tests/test_rtl.py`` runs
it) gives ``done`` 1.88 us after ``start`` in a search of four windows and 2.28 us when the
fifth window is spent, with ``ready`` high from ``start`` on (cases ``typical`` and
``code0_answer``). The case ``ready_150``, with ``ready`` 150 ns after ``start`` (133 ns
after ``hold`` rises), also ends 1.88 us after ``start``. A ``ready`` 150 ns after
``hold``, the earliest that the table above allows, has passed its synchroniser before the
amplitude search's 12 reference cycles after ``hold`` are over, and the logic then goes
straight on to the first window, so it leaves these times as they are.
A later ``ready`` only makes the search longer.

The logic is synthesised and placed and routed by the kit's stock OpenROAD flow
(``flow/``, ``make flow``, the ``flow`` bench) with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners, a 5% early and late derate, clk_ref at 20 ns and clk_div at
2.5 ns, which is DIV8 at the 3.2 GHz worst case. The count bus from the DIV8 domain is a
false path, because it has stopped two DIV8 edges after the window closes and is read two
reference cycles later. The block has 457 cells (63 flip-flops, fillers not counted) on
6731 um2 of cell area in a die 162 um square. The worst setup path is the carry of the
8-bit DIV8 counter and the worst hold path is the ``start`` input.

Ports
-----

=========  =========  ===================================================
Port       Direction  Meaning
=========  =========  ===================================================
VDD        supply     1.2 V (1.08 to 1.32 V)
VSS        ground
IREF       input      100 uA reference current sunk by the tail mirror
EN         input      oscillator enable, active high
HOLD       input      ``hold`` of the band search, closes the varactor gate reset
VTUNE      input      fine tuning, 0.3 to 0.9 V locked, about 23 pF behind 51 Ohm
BAND[3:0]  input      band code from the search, 0 is the highest band
TAIL[4:0]  input      tail code from the search, 0 is the least current
CLKREF     input      clk_ref, the comparator's clock
AMP_HIGH   output     swing above the detector's threshold, held for a clk_ref cycle
CLKP/CLKN  output     full-swing clocks at the VCO frequency
DIV8       output     CLKP divided by 8
=========  =========  ===================================================

The logic ``nartune_cal`` has the inputs ``clk_ref``, ``clk_div`` (DIV8), ``rst_n``,
``start``, ``ready`` and ``amp_high``, and the outputs ``band[3:0]``, ``tail[4:0]``,
``hold``, ``done`` and ``count[7:0]``.

VTUNE
-----

The VTUNE pin is a capacitive load. Inside the IP it carries 20 pF of cap_cmim behind 50 Ohm
of rppd, which keeps the varactors' second-harmonic current off the pin, and the varactors'
channel adds the rest. The PLL's loop filter must count this capacitance as part of its C2.
The benches' own filter does so, with 2 pF of routing beside the pin, C1 = 250 pF and
R1 = 2.2 kOhm, which gives about 56 degrees of phase lead at a 1 MHz loop crossing. During
``hold`` the PLL forces VTUNE and precharges C1, so the step to 0.6 V settles within tens of
ns.

The figures below come from ``make vtune`` at tt (``benches/vtune_pin.sp`` and
``benches/tuning_gain.sp``, core, bank and varactor extracted, on the design of commit 73a64f6). The pin's
capacitance and series resistance are read from an ``.ac`` run at the operating point, which
has no swing, and again from a 20 mV step with the tank oscillating (the charge into the pin
over whole periods against the change of the pin's average). The corner is where the series
resistance equals the pin's reactance.

=====  ==========  ==============  ===========  ===================
VTUNE  C, ``.ac``  C, oscillating  R at 10 MHz  Corner, oscillating
=====  ==========  ==============  ===========  ===================
0.3 V  23.7 pF     22.9 pF         50.9 Ohm     137 MHz
0.6 V  20.9 pF     22.0 pF         50.8 Ohm     142 MHz
0.9 V  20.8 pF     21.1 pF         50.8 Ohm     149 MHz
=====  ==========  ==============  ===========  ===================

Below about 100 kHz the pin also shows the loss of the varactors' channel reaching VB through
Rb, most at 0.3 V.

Because the varactor gates are AC-coupled, the tuning gain has a pole-zero doublet near
18 kHz at tt. Below it the gates sit at VB and the whole VTUNE change reaches the
varactors. Above it part of the change couples onto the gates, so Kv falls to a fraction of
its settled value, and after a VTUNE step the frequency creeps to its settled gain with a
time constant of about 9 us. The ``.ac`` transfer from the pin to the varactors'
gate-to-channel voltage gives the pole, the zero and the high-frequency ratio. A 30 mV VTUNE
step with the tank running, read over 20 whole periods just after the step, against two
settled runs, gives the ratio under oscillation.

=====  ========  ========  ==============  ===========  ==========
VTUNE  Pole      Zero      Ratio, ``.ac``  Ratio, step  Kv settled
=====  ========  ========  ==============  ===========  ==========
0.3 V  17.8 kHz  18.5 kHz  0.962           0.962        434 MHz/V
0.6 V  17.7 kHz  17.8 kHz  0.994           0.992        406 MHz/V
0.9 V  17.6 kHz  17.7 kHz  0.995           0.999        111 MHz/V
=====  ========  ========  ==============  ===========  ==========

Supply pushing has two values. For slow supply changes the gates sit at VB, which moves
little with VDD. For changes faster than the doublet the gates follow the tank, which sits at
VDD, through the coupling capacitors, so most of a VDD step reaches the varactors at once.
The ``pushing`` bench prints both at code 5 and VTUNE 0.6 V, and the results table gives
each. The two values join over tens of microseconds, as VB and X follow the supply. A
regulated supply for the centre tap and the bias branch is the cure, planned with the
amplitude loop.

Model
-----

``nartune/model.py`` gives the frequency of any code at any VTUNE, its drift with
temperature and an estimate of its phase noise. Its parameters come from block runs at the
same corner (``nartune/blocks.py``), made with the corner header and the cells netlist that
``signoff`` hands its command benches, so the drawn blocks enter as their extracted
netlists. The frequency is f = 1 / (2 pi sqrt(L C)). L is the coil's, fitted to a series
L and R with a shunt capacitance. C adds that shunt capacitance, the core and the buffer at
their operating points, the top level's wire loads, the bank and the varactor pair. The
bank is its capacitance with every unit off plus, for each bit that is on, its units times
that bit's unit step. The varactor's C-V curve, taken against the gate-to-channel voltage,
is spread over the gate's swing with the weight of the fundamental,
C = (1/pi) integral of C(V0 + a cos t) sin^2 t dt over a period. Without that step the model
would read the bare C-V slope and miss by several per cent. The swing comes from short
transients at codes 0 and 15 and is taken as linear in the tank's parallel resistance
between them. Drift is the same frequency with the parameters taken at -40 and 125 C.

Phase noise is Leeson's formula with the frequency noise of the varactors' control voltage
added,

    L(df) = 10 log10[(2 F k T / Psig) (1 + (f0 / (2 Q df))^2) (1 + fc / df) + Kv^2 Sv / (2 df^2)].

F is the noise current at the tank port of the whole front end at its operating point,
against the 4kTG of the tank's own loss. fc is the flicker corner of the core's noise
current across the tank. Sv is the noise of the mean varactor gate against the varactors'
channel, which holds the gate bias network and VTUNE behind the charge pump's 100 Ohm, and
Kv is the model's own slope. ngspice has no periodic noise analysis, so the figure is an
estimate from ``.noise``. The model bench reports it at 2.4 GHz, on the code that the
search picks from the model's frequencies and at the VTUNE that gives 2.4 GHz there.

The parameters at tt, from the ``model`` bench of the run in the results below:

=======================================  ===========================================  ================
Parameter                                Block run                                    tt
=======================================  ===========================================  ================
Coil L and Q at 2.4 GHz                  ``.ac`` of the coil                          2.001 nH, 10.2
Core capacitance and -G                  ``.ac`` of the core, tail on                 200 fF, 13.5 mS
Bank unit step, Q all off and all on     ``.ac`` of the bank at codes 0, 1, 2, 4, 8   66.97 fF, 70, 89
                                         and 15
Varactor C-V                             ``.op`` and ``.ac``, VTUNE -0.7 to 1.9 V     53 points
Swing at codes 0 and 15, supply power    12 ns transients of the front end            1.095, 0.781 V,
                                                                                      8.9 mW
Tank Q and signal power at 2.4 GHz       the model                                    8.7, 1.78 mW
F and fc                                 ``.noise`` of the front end and of the core  4.35, 11.7 MHz
Sv at 1 MHz and Kv                       ``.noise`` of the bias network, the model    1.87 nV/rtHz,
                                                                                      399 MHz/V
=======================================  ===========================================  ================

The pair's minimum-length devices put fc near 12 MHz, and Leeson's formula takes that as
the corner of the phase noise, which costs about 11 dB at 1 MHz. In a balanced pair the
phase noise's corner is usually well below the devices' own, so the estimate is
pessimistic. Below about 300 kHz the control voltage's noise dominates, most of it flicker
noise on VB from the replica and the bias copy, which the PLL's loop removes within its
bandwidth.

Results
-------

The figures of the design with the amplitude loop come from the clean-clone ``.ci/run`` of
commit 41fee0f and are listed in ``README.md``. The table
below is from the run of commit 1a5d505, before the loop, and is kept for comparison; it has
not been redrawn for the loop, nor have the curves below. The source column says what was
simulated: extracted means the whole IP on transistors with the core, bank and varactor
from their extracted netlists and the coil, buffer and prescaler as schematics, and model
means ``nartune/model.py`` with parameters from block runs on those same netlists at that
corner. In both runs each drawn multi-finger device is simulated as one kit device with its
``ng`` fingers, as drawn (``make extracted``), and the kit's model gives such a device the
outer fringe capacitance of one finger. With every finger simulated as its own device, as
Magic writes them, the tank carries more capacitance and code 0 at 0.9 V falls below
2.6 GHz at the slow corners.
The worst value over the corners is given with where it fell. The stress line comes from
``make stress``, run outside CI on the design before the varactor's 33 pF coupling.

========================================  ==============  =================================  ==================
Figure                                    Limit           Result                             Source
========================================  ==============  =================================  ==================
Margin after the search, tt               >= 0 MHz        74.2 MHz (code 6)                  extracted, logic
Margin after the search, all corners      >= 0 MHz        62.6 MHz at ss_hot (code 5)        extracted, logic
Lowest frequency, code 15 at 0.3 V        <= 2.2 GHz      2.085 GHz (ff_cold)                extracted
Highest frequency, code 0 at 0.9 V        >= 2.6 GHz      2.677 GHz (ss_cold)                extracted
Band overlap                              >= 2 steps      4.29 steps (ss_cold)               extracted
Fine range of a band                      >= 3 steps      5.38 steps (ss_cold)               extracted
Half window, 0.6 to 0.9 V                 >= 2.5 steps    1.67 steps (ss_hot), short         extracted
Search-rule margin on the range run       >= 0 MHz        68.3 MHz (ss_hot)                  extracted
EN to 300 mV peak differential            <= 50 ns        11.7 ns (ss_hot, code 15, 0.3 V)   extracted
EN to first DIV8 edge after the tank      <= 100 ns       12.5 ns (ss_hot, code 15, 0.3 V)   extracted
Drift margin, band frozen at 27 C         >= 0 MHz        52.9 MHz (ff_cold)                 extracted
Supply current at 1.2 V, tt               <= 9 mA         7.74 mA (code 0)                   extracted
Phase noise at 1 MHz, tt, 2.4 GHz         <= -108 dBc/Hz  -112.9 dBc/Hz, estimate            model
Phase noise, stretch                      <= -115 dBc/Hz  -112.9 dBc/Hz, missed              model
Model against the whole IP, 0.6 V         <= 1.5%         0.93% (ss_cold)                    model, extracted
Drift of the model, -40 to 125 C, tt                      +29.7 MHz (code 6, 0.6 V)          model
Buffer loop phase margin                  >= 45 deg       101.8 deg (ff_cold)                schematic
Off plates after code 8 to 4              <= 10 mV        3.2 mV (ss_cold)                   bank extracted
Gate against VB 20 us after IREF          <= 10 mV        8.9 mV (ss_hot)                    extracted
Gate offset in the first window           <= 10 mV        5.6 mV (tt, VTUNE from 0 V)        extracted, logic
Gate shift in steady oscillation          <= 10 mV        5.7 mV (ff_cold, 0.3 V)            extracted
Bias-network phase noise, 1 MHz           <= -125 dBc/Hz  -126.6 dBc/Hz (ss_hot), estimate   extracted
Bias margin of the replica's feed         >= 100 mV       30 mV (ss_cold), short             extracted
Least amplitude                                           429 mV (ss_hot, code 15, 0.3 V)    extracted
Supply pushing, static                                    47 to 138 MHz/V                    extracted
Supply pushing, VDD step, tank running    <= 100 MHz/V    431 MHz/V (ss_hot), missed         extracted
Logic bench, reset test                   0               0 failures in 17 cases, 0 unknown  RTL, model tables
Setup and hold slack, 5% derate           >= 0 ns         0.758 ns (slow), 0.053 ns (fast)   OpenROAD, routed
Routing violations                        0               0                                  OpenROAD, routed
Largest device voltage, ff_cold           <= 1.6 V        1.625 V (pair), over               extracted, stress
========================================  ==============  =================================  ==================

The search chose code 6 at tt, 5 at ss_hot, 4 at ss_cold and 7 at ff_cold, in 1.87 us from
``start`` with the first window 150 ns after ``hold``. The logic bench's model cases, driven by
the model's frequencies, ended on codes 5, 4, 4 and 7, each one that the model calls right
(a window reads its count or one more), with at least 85.9 MHz of margin on the model's own
frequencies. At ss_hot the transistors' search ended one code higher than the model's,
because there the model runs about 0.45% below the whole IP near code 4 and 2.4 GHz falls
close to the boundary between codes 4 and 5. Both codes hold 2.4 GHz inside the window.

Curves
------

Every curve below is drawn by ``doc/curves.py`` (``make plots``) from the run folder of the
CI run above. Frequency against VTUNE for the 16 codes at tt and the two extreme corners,
with the ``range`` bench's points (extracted) and the model's lines from the parameters
that the ``agree`` bench measured at the same corner:

.. image:: tuning.png

Frequency against code at tt from the ``range`` bench (extracted):

.. image:: band_map.png

Start-up from EN at tt and ss_hot, codes 0 and 15 at 0.3 and 0.9 V, peak differential
swing and DIV8 from the ``startup`` bench (extracted):

.. image:: startup.png

The phase-noise estimate against offset at tt, from the ``model`` bench (model, parameters
from the extracted blocks). The model is evaluated on code 6 at the VTUNE that gives
2.4 GHz (0.642 V):

.. image:: phase_noise.png

Frequency against temperature at tt with the band chosen at 27 C frozen, from the ``drift``
bench (extracted) and the ``model`` bench (model):

.. image:: drift.png

Layout
------

The core, bank and varactor are drawn by ``layout/vco_core.py`` from the kit's PCells
(``make layout``) and shown below, left to right (``make layout-plot``). The tail's minimum
part and its five segments are interdigitated over eight rows with dummies at the ends,
the mirror gate's filter resistor and its 113 pF of MOS capacitance sit beside them, and
the EN steering pair lies in full-width rows under the pair, the bank's 15 units sit in a common-centroid array
inside a ring of dummy units, and the varactor pair, its coupling capacitors and its bias
are mirrored about the tank's axis. Each coupling capacitor is four MIM plates, because
the kit allows at most 5625 um2 in one. TANKP and TANKN leave on TopMetal2 for the coil.
Over each coupling plate they run as two TopMetal2 stripes 18.6 um wide, with 5.15 um
between the two and 5.1 um across the gap between plates, which keeps the 5 um that the
kit's recommended rule TM2.bR asks beside lines wider than 5 um that run side by side for
more than 50 um. The kit's KLayout deck, which the sign-off runs, reported no TM2.bR gap
when tried on two 21 um lines 3 um apart over 120 um, whether apart or joined at one end
as these stripes are, so ``nartune/wide_space.py`` checks the rule in pytest: it finds no
gap under 5 um in the three drawn blocks.

=========  ============  ==============================================
Block      Area (um2)    Own row, extracted
=========  ============  ==============================================
core       34021         negative conductance 10.03 mS at ss_hot (15.4 asked)
bank       33449         mean step 56.8 fF at ff_cold (53 asked)
varactor   84828         capacitance ratio 2.73 at ss_hot (2.5 asked)
=========  ============  ==============================================

.. image:: layout.png

Known limits
------------

* The C-V middle of the varactors sits near VTUNE 0.5 V, not the plan's 0.6 V, because an
  inversion-mode NMOS varactor would need its gate near 1.03 V at ss_cold, 50 mV under
  VDD. The upper half window is therefore short of the 2.5 band steps that the calibration
  budget assumes at ss_hot and ss_cold, and the replica's feed has less than the 100 mV of
  margin aimed at (``signoff/pending``).
* EN must wait 90 us after IREF, because the tail mirror's gate filter (100 kOhm, 113 pF)
  that keeps the reference's noise out of the tank settles that slowly. A bypass that
  charged it faster left the tail 3% high after EN and was removed.
* While EN is low the core still draws its selected tail current, into its dump device.
  IREF off is the power-down state.
* DIV8 runs by itself while EN is low. With IREF on, the buffer's self-biased inverters hold
  CLKP at the prescaler's trip point and the TSPC prescaler runs on its own, so DIV8
  activity does not show that the tank is running. EN, not DIV8, tells that it is.
* At ss_hot the amplitude search ends at the top tail code, so there the loop has no
  current left for a further loss. The swing still lies inside its rows.
* The detector's threshold follows rppd. At the crossing ff, 1.32 V, -40 C with slow passives
  its trip rises to about 1.13 V, the search keeps a high tail code and the swing reaches
  1.40 V at code 8 and 1.61 V at code 0 (``make crossings``). The trip's mismatch is about
  2.4% sigma, above the 2% at 3 sigma of its budget.
* The temperature moves the swing after calibration, because the codes stay frozen. The
  drift rows hold it inside 0.45 to 1.5 V over -40 to 125 C.
* The coupling capacitors' bottom plates sit on the varactor gates, which lowers the
  varactor's capacitance ratio to 2.73 to 2.86 drawn.
* Supply pushing is well over the stretch aim of 100 MHz/V for a step with the tank running,
  because the gates follow VDD through the coupling capacitors above about 20 kHz.
* The gate shift and the bias noise are a balance set by the gates' capacitance. At two of
  the corner crossings one of them missed (``signoff/pending``, ``corner_crossings``).
* The pair's small-signal negative conductance at the reset tail code is 1.3 times the tank
  loss at ss_hot, not twice. Start-up still takes far less than the 50 ns allowed.
* The phase-noise estimate misses the stretch aim of -115 dBc/Hz at 1 MHz, because Leeson's
  formula takes the pair's own flicker corner (about 10 MHz) as the corner of the phase
  noise. ngspice cannot say how far below that the real corner lies.
* The agreement row holds the model to the whole IP at VTUNE 0.6 V only.
* ``nartune_cal`` has no reset synchroniser, so ``rst_n`` must be released synchronously to
  clk_ref. The flow times its release with a 4 ns input budget.
