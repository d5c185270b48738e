# Nartune

Nartune is a self-calibrating 2.4 GHz LC VCO on IHP SG13G2 for the clock PLL of an
accelerator chip. An NMOS cross-coupled core drives a centre-tapped 2 nH coil, a 4-bit
cap_cmim bank sets the band, and an AC-coupled inversion-mode varactor pair tunes within
it. At start-up the logic first sets the core's tail current: a peak detector and a latched
comparator tell it whether the swing is above a threshold, and a successive approximation
of a 5-bit tail code keeps the swing just under it. A band search in SystemVerilog then
counts prescaler edges and picks the band code that puts 2.4 GHz near the middle of the
PLL's VTUNE window (0.3 to 0.9 V), so the PLL locks at any corner from -40 to 125 C and 1.08
to 1.32 V without a per-part retune. Both codes stay frozen while the PLL runs.

```
            VDD                                               clk_ref (50 MHz)
             |                                                       |
        coil (2 nH, CT)                                       +-------------+
        |           |                          DIV8           |             |--> hold, done
  TANKP +--+-----+--+ TANKN    buffer -> prescaler ---------->| nartune_cal |
        |  |     |  |          (AC-coupled   (TSPC /8)        |    (SV)     |<-- AMP_HIGH
       var bank core detector   inverters)                    |             |
        |   ^     ^      |           |                        +-------------+
     VTUNE  |     |      +--> AMP_HIGH (latched on clk_ref)      |         |
            |     +--- TAIL[4:0], EN                        band[3:0]  tail[4:0]
            +------------------------- kit drivers (sg13g2) <----+---------+
```

## Results

The figures below come from one whole `.ci/run` on a clean clone of commit 41fee0f on this
machine, started as CI starts it (`env -i` with an empty HOME, `../shared` beside it). It
passed: SIGNOFF PASS for the bank and the varactor, SIGNOFF OPEN for the core (its own row,
below) and for nartune, whose only missed row is `bias_margin` (55 mV at ss_cold, listed).
Its `make test` took 30.9 minutes and 214.7 user CPU minutes on 8 cores, over the
30 minutes and 210 CPU minutes aimed at; if the CPU time divides evenly, that is about
107 minutes on 2 cores, inside CI's 120 (`signoff/pending`, `ci_time`). The core, bank and varactor are
drawn, clean in the kit's KLayout deck and in the project's check of the kit's TM2.bR
(`nartune/wide_space.py`, 5 um beside TopMetal2 lines wider than 5 um, gaps that the deck
does not report), matched by LVS, and every whole-IP bench simulates their extracted
netlists. In these netlists each drawn multi-finger device is simulated as one kit device
with its `ng` fingers, as drawn (`make extracted`, `nartune/fingers.py`), and the kit's
model gives such a device the outer fringe capacitance of one finger. With every finger
simulated as its own device, as Magic writes them, the tank carries more capacitance and
code 0 at 0.9 V falls below 2.6 GHz at the slow corners. The coil, detector, buffer and
prescaler are schematics. Rows not met are in
`signoff/pending`, which CI prints. Only SIGNOFF PASS is signed off.

| Row | Limit | Worst, where | Source | Bench |
|---|---|---|---|---|
| function_typ, after both searches at tt | >= 0 MHz | 85.3 MHz (band 6, tail 15) | extracted, logic in d_cosim | `cal` |
| calibration, every corner | >= 0 MHz | 58.5 MHz at ss_hot (band 4, tail 31) | extracted, logic in d_cosim | `cal` |
| range_low, code 15 at 0.3 V | <= 2.2 GHz | 2.107 GHz at ff_cold | extracted | `range` |
| range_high, code 0 at 0.9 V | >= 2.6 GHz | 2.664 GHz at ss_hot | extracted | `range` |
| band_overlap, and over 8 samples | >= 2 steps | 4.34 steps at ss_cold, 4.82 over the samples | extracted | `range` |
| fine_range | >= 3 steps | 5.41 steps at ss_cold | extracted | `range` |
| startup, EN to 300 mV at the reset tail code | <= 50 ns | 27.8 ns at ss_hot, code 15, 0.3 V | extracted | `startup` |
| startup_chain | <= 100 ns | 29.8 ns at ss_hot, code 15, 0.3 V | extracted | `startup` |
| buffer_stability | >= 45 deg | 101.8 deg at ff_cold | schematic | `bufloop` |
| drift, codes frozen at 27 C | >= 0 MHz | 37.1 MHz at ff_cold | extracted | `drift` |
| current at 1.2 V, tt | <= 9 mA | 7.76 mA (code 0) | extracted | `current` |
| phase_noise, 1 MHz at tt, estimate from `.noise` | <= -108 dBc/Hz | -114.1 dBc/Hz | model, extracted blocks | `model` |
| agreement, 16 codes at 0.6 V | <= 1.5% | 1.29% at ff_cold | model, extracted | `agree` |
| logic_bench, logic_reset | 0 | 0 failures (20 cases), 0 unknown outputs | RTL in Icarus, model tables | `logic` |
| flow_setup, flow_hold, 5% derate | >= 0 ns | 0.648 ns setup, 0.123 ns hold | OpenROAD, routed | `flow` |
| flow_derate, flow_routing | >= 5%, 0 | 5%, 0 violations | OpenROAD, routed | `flow` |
| amp_swing, code 8 at 0.6 V after the tail search (own row) | 0.69 to 0.99 V | 0.841 to 0.931 V | extracted, detector schematic | `ampsearch` |
| amp_swing_mismatch, 8 samples at tt (own row) | 0.69 to 0.99 V | 0.846 to 0.962 V | extracted, detector schematic | `ampsearch` |
| swing_max, swing_min, codes 0 and 15 at 0.3 and 0.9 V (own rows) | <= 1.5 V, >= 0.45 V | 1.149 V at ss_hot, 0.694 V at ff_cold | extracted | `range` |
| drift_swing_max, drift_swing_min (own rows) | <= 1.5 V, >= 0.45 V | 1.276 V at ss_hot, 0.615 V at ff_cold | extracted | `drift` |
| stress, every thin-oxide device (own row) | <= 1.6 V | 1.578 V at ff_cold (a detector device) | extracted | `stress` |
| tail_settle, EN and each search step (own row) | <= 1% | 0.66% at tt | extracted | `tail_settle` |
| tail_noise, 1 MHz at tt (own row) | <= 66.7 pA/rtHz | 58.5 pA/rtHz | core extracted | `tail_noise` |
| tail_noise_term, 1 MHz at tt (own row) | <= -118 dBc/Hz | -121.0 dBc/Hz | extracted | `tail_noise` |
| gate_precharge, 90 us after IREF, and 8 samples at ss_hot (own rows) | <= 10 mV | 0.027 mV at ss_cold, 0.005 mV over the samples | extracted | `precharge` |
| search_margin (own row) | >= 0 MHz | 28.7 MHz at ff_cold, 45.9 MHz over 8 samples | extracted | `range` |
| gate_shift (own row) | <= 10 mV | 1.22 mV at ff_cold | extracted | `gate_shift` |
| bias_noise (own row) | <= -125 dBc/Hz | -127.7 dBc/Hz at ff_cold | extracted | `bias_noise` |
| bias_margin (own row) | >= 100 mV | 55 mV at ss_cold, missed | extracted | `bias` |
| phase_noise_stretch (stretch) | <= -115 dBc/Hz | -114.1 dBc/Hz, missed | model, extracted blocks | `model` |
| pushing_stretch (stretch) | <= 100 MHz/V | 426.8 MHz/V at ff_cold, missed | extracted | `pushing` |

The drawn core's own row, negative conductance at the reset tail code, is 10.03 mS at
ss_hot against 15.4 (missed, listed). The curves and the layout picture in `doc/` were made
from the run of 1a5d505, before the amplitude loop, and have not been redrawn.

## Commands

`make run` runs the whole IP at typical: the amplitude search and the band search on
transistors with the logic in ngspice's d_cosim, then the frequency at VTUNE 0.3 and 0.9 V
with both codes held, and prints them. It took 12 to 19 minutes a corner in the CI run above, with every core busy
(from its run folders' time stamps).

`make test` runs what CI runs: pytest, a docutils rendering of every document under `doc/`
that fails on any warning, then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. Each run also plants its configuration's faults
(`tests/faults/`) in a copy of the project and expects a check to fail: two slips in the
layout script (the core's pair drains, the bank's driver risers on the wrong tracks),
caught by LVS, the varactor's TopMetal2 stripes drawn 2.45 and 3.0 um apart, caught by
`nartune/wide_space.py`, a decimal slip in the buffer's load resistors, caught by the `current` row,
the coil's halves each given the whole coil's loss, caught by the model's `phase_noise`,
and two slips in the logic (the band search's next trial code, and a tail bit kept on the
wrong sense of AMP_HIGH), caught by the logic bench.

`make layout` writes the drawn blocks' GDS under `build/layout/`, and `make extracted`
extracts them with `signoff extract` and joins their fingers into `build/merged/`, which
`signoff/nartune.toml` simulates. `make stress` runs CI's `stress` bench alone at
ff_cold and ss_cold. `make crossings`, `make vtune` (VTUNE's pin model and the tuning-gain
doublet at tt) and `make settle` (the varactor gates followed for 8 us at ff_cold) are
longer runs outside CI, recorded in `doc/design_notes.rst` and the datasheet.

`make flow` takes the band search through the kit's stock OpenROAD flow (`flow/`), as the
`flow` bench does in CI. `make plots RUN=build/signoff/nartune LABEL="..."` redraws the
datasheet's curves from a whole run's folder.

`make size` runs the particle swarm that sized the tank and core (`doc/sizing.rst`).

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, Magic, Netgen and KLayout for the drawn blocks, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys for the logic, and Python 3.11 with numpy, pytest, docutils, gdstk and the klayout module (matplotlib for `make plots`, and `$PYTHON_EXE` with the klayout module for `make layout-plot`). `.ci/run` installs the Python and
Debian packages and stops with an error where a tool of the machine image is missing.

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is the
present state of the IP.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, the coil model and the top level `nartune_vco` |
| `rtl/`, `tb/` | band search, its d_cosim wrapper and its Icarus testbenches |
| `benches/` | ngspice decks |
| `nartune/` | Python package: the model and its block runs, the agreement, drift and logic-case benches, measurements, band figures, sizing swarm, finger joining, the space beside wide TopMetal2 lines |
| `layout/` | gdstk script that draws the core, bank and varactor from the kit's PCells |
| `signoff/` | configuration, the locked limits, `pending` |
| `flow/` | the stock OpenROAD flow's configuration for `nartune_cal` and the script that runs it |
| `doc/` | datasheet, design review, design notes, sizing, the curves, the layout plot and their generators |
| `tests/` | pytest cases, `tests/cases/` for inputs written here |
