Nartune datasheet
=================

Nartune is a 2.4 GHz LC VCO with its own band search, for the clock PLL of an
accelerator chip on IHP SG13G2. It runs from 1.2 V thin-oxide devices only. After a
start-up search of about 2 us, 2.4 GHz lies inside the PLL's locked window of VTUNE
(0.3 to 0.9 V) at any process corner from 1.08 to 1.32 V and -40 to 125 C.

The core, bank and varactor are drawn, and every whole-IP figure below is simulated on
their extracted netlists (capacitance only) with the coil, buffer and prescaler as
schematics. The model is not built yet.

Operation
---------

The core is an NMOS cross-coupled pair on a centre-tapped 2 nH coil whose centre tap
sits on VDD. Its tail is a 57:1 NMOS mirror fed with 100 uA at IREF, switched by EN
through a series NMOS while the mirror gate stays biased, so the tail turns on within
a nanosecond. A 4-bit bank of 15 equal switched cap_cmim units sets the band. Each unit
is two capacitors and a differential NMOS switch, with its plates at VDD/2 while off and
at VSS while on, set by one inverter for each bit. Code 0 is the highest band.

Fine tuning uses two inversion-mode NMOS varactors, AC-coupled to the tank through
12.4 pF of cap_cmim, with their sources and drains on an inner VTUNE node behind 50 Ohm
and 20 pF (a pole near 160 MHz, inside the IP). Each gate reaches its bias through 4 kOhm
of rppd to a node held near AC ground by 2 pF, and from there through 500 kOhm of rhigh to
VB, so nothing that could rectify the RF swing touches a gate. VB comes from a
diode-connected replica of the varactor device on rppd, fed with 25 uA from the core, so
the middle of the C-V curve tracks the threshold and sits near VTUNE = 0.5 V at every
corner. A thin-oxide NMOS capacitor of 120 pF holds VB.

A PMOS switch joins each gate's 2 pF node to VB while EN is low or ``hold`` is high
(a kit nor2b gate makes the control from EN and HOLD). While EN is low this precharges
the gates, and while the search runs it shares any displacement of the gates, such as
the one that the VTUNE step at ``hold`` couples in, with the 120 pF reservoir within
about 55 ns. Once ``hold`` falls the gates are free and relax with a 7 us time constant,
as any AC-coupled varactor does inside a PLL.

Two AC-coupled self-biased inverters and their drivers turn the tank swing into the
full-swing CLKP and CLKN. CLKP drives three TSPC divide-by-2 stages (DIV8), and CLKN a
copy of the first stage so that both tank nodes see the same load.

Timing
------

==============================================  ===========  ====================================
Requirement                                     Value        Reason
==============================================  ===========  ====================================
IREF at 100 uA before EN rises                  >= 20 us     VB charges 120 pF from 25 uA
``ready`` after ``hold`` rises                  >= 150 ns    gates settle after the VTUNE step
VTUNE while acquiring                           0 to VDD     the 0.3 to 0.9 V window is for lock
==============================================  ===========  ====================================

The first window opens 4 reference cycles after ``ready`` (two for its synchroniser and
two for the bank), 230 ns after ``hold`` at the earliest.

Band search
-----------

The PLL pulses ``start`` and then forces VTUNE to 0.6 V while ``hold`` is high. Once it
asserts ``ready`` (VTUNE settled and DIV8 running), the search tries codes 8, then 4 or
12, and so on. For each trial it waits 2 reference cycles, counts rising DIV8 edges over
16 cycles of the 50 MHz reference (96 counts at 2.4 GHz), and keeps the bit when the
count is 96 or more. At the end it takes whichever of c and c + 1 counted nearer 96, so
four windows are enough, and a fifth is spent only when every trial was rejected. Then
``hold`` falls and ``done`` rises. A typical search takes 1.66 us after ``start``, and
2.06 us with the fifth window.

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
VTUNE      input      fine tuning, 0.3 to 0.9 V locked, 50 Ohm and 20 pF inside
BAND[3:0]  input      band code from the search, 0 is the highest band
CLKP/CLKN  output     full-swing clocks at the VCO frequency
DIV8       output     CLKP divided by 8
=========  =========  ===================================================

The band search ``nartune_cal`` has the inputs ``clk_ref``, ``clk_div`` (DIV8),
``rst_n``, ``start`` and ``ready``, and the outputs ``band[3:0]``, ``hold``, ``done``
and ``count[7:0]``.

Results
-------

Figures from one whole ``.ci/run`` on a clean clone of commit 24f6655 (``signoff run`` on
every configuration in ``signoff/``), core, bank and varactor extracted unless the line says
schematic. The worst value over the corners is given with where it fell.

=========================================  ============  ====================================
Figure                                     Limit         Result
=========================================  ============  ====================================
Margin after the search, tt                >= 0 MHz      65.1 MHz (code 7)
Margin after the search, all corners       >= 0 MHz      35.0 MHz at ff_cold (code 9)
Lowest frequency, code 15 at 0.3 V         <= 2.2 GHz    2.122 GHz (ff_cold)
Highest frequency, code 0 at 0.9 V         >= 2.6 GHz    2.702 GHz (ss_cold)
Band overlap                               >= 2 steps    3.69 steps (ss_cold)
Fine range of a band                       >= 3 steps    4.74 steps (ss_cold)
Half window, 0.6 to 0.9 V                  >= 2.5 steps  1.58 steps (ss_hot), short
Search-rule margin on the range run        >= 0 MHz      58.6 MHz (ss_hot)
EN to 300 mV peak differential             <= 50 ns      10.5 ns (ss_hot, code 15, 0.3 V)
EN to first DIV8 edge                      <= 100 ns     8.0 ns (ss_cold, code 15, 0.9 V)
Drift margin, band frozen at 27 C          >= 0 MHz      44.6 MHz (ss_hot)
Supply current at 1.2 V, tt                <= 9 mA       7.37 mA
Buffer loop phase margin (schematic)       >= 45 deg     101.8 deg (ff_cold)
Gate offset in the first window            <= 10 mV      4.8 mV (ff_cold, VTUNE from VDD)
Gate shift in steady oscillation           <= 10 mV      4.7 mV (ff_cold)
Bias margin of the replica's feed          >= 100 mV     30 mV (ss_cold), short
Least amplitude                                          454 mV (ss_hot, code 15, 0.3 V)
Supply pushing (stretch)                   <= 100 MHz/V  126.4 MHz/V (ss_hot), missed
Largest device voltage, ff_cold            <= 1.6 V      1.681 V (pair, ``make stress``), over
=========================================  ============  ====================================

The band map at tt, from a rerun of the ``range`` bench at tt on the same design (made by
``doc/band_map.py``, extracted blocks):

.. image:: band_map.png

Layout
------

The core, bank and varactor are drawn by ``layout/vco_core.py`` from the kit's PCells
(``make layout``) and shown below, left to right (``make layout-plot``). The pair and tail
mirror are interdigitated with dummies, the bank's 15 units sit in a common-centroid array
inside a ring of dummy units, and the varactor pair, its coupling capacitors and its bias
are mirrored about the tank's axis. Each coupling capacitor is three MIM plates, because
the kit allows at most 5625 um2 in one. TANKP and TANKN leave on TopMetal2 for the coil.

=========  ============  ==============================================
Block      Area (um2)    Own row, extracted
=========  ============  ==============================================
core       4245          negative conductance 11.5 mS at ss_hot (15.4 asked)
bank       34358         mean step 56.7 fF at ff_cold (53 asked)
varactor   51423         capacitance ratio 2.89 at ss_hot (2.5 asked)
=========  ============  ==============================================

.. image:: layout.png

Known limits
------------

* The C-V middle of the varactors sits near VTUNE 0.5 V, not the plan's 0.6 V, because an
  inversion-mode NMOS varactor would need its gate near 1.03 V at ss_cold, 50 mV under
  VDD. The upper half window is therefore 1.6 to 2.6 band steps, short of the 2.5 that
  the calibration budget assumes at tt, ss_hot and ss_cold, and the replica's feed still
  has only 30 mV (ss_cold) and 50 mV (ss_hot) of margin against the 100 mV aimed at.
* At ff_cold, code 0, the tank swings 1.67 V peak differential and the pair sees 1.681 V,
  above the kit's 1.6 V (``make stress``, extracted). An amplitude limit is the cure.
* Each coupling capacitor puts 137 fF of bottom plate on its varactor gate, which lowers
  the varactor's capacitance ratio from about 4.2 on the schematic to 2.9 drawn.
* Supply pushing is 43 to 126 MHz/V over the corners, against the stretch aim of
  100 MHz/V.
* The bank's unit grew to 10.5 um so that the range covers the corner crossings (2.174 to
  2.634 GHz at its narrowest ends, ``make crossings``), which took the upper half window
  at ss_hot from 1.9 to 1.6 band steps. The search still leaves 33 MHz of margin or more
  there, because the counter's rule chooses the code nearest 2.4 GHz.
* The pair's small-signal negative conductance is 1.5 times the tank loss at ss_hot, not
  twice. Start-up still takes about 10 ns against the 50 ns allowed.
