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

Every figure below comes from one whole `.ci/run` on a clean clone of commit 1a5d505 on
this machine (`make test`: pytest, the documents, then `signoff run` on `signoff/bank.toml`,
`signoff/core.toml`, `signoff/nartune.toml` and `signoff/varactor.toml`). `make test` took
26.6 minutes and 172.0 user CPU minutes on 8 cores, inside the 30 minutes and 190 CPU
minutes aimed at, and would take about 86 minutes on 2 cores.
Its verdicts were SIGNOFF PASS for the bank and the varactor and SIGNOFF OPEN for the core
and nartune. The core, bank and varactor are drawn (`layout/vco_core.py`), DRC-clean and
matched by LVS, and every whole-IP bench simulates their extracted netlists (capacitance
only, fingers joined by `nartune/fingers.py`). The coil, buffer and prescaler are
schematics. The model's parameters come from block runs on the same netlists at the same
corner. Rows not met are in `signoff/pending`, which CI prints.

| Row | Limit | Worst, where | Source | Bench |
|---|---|---|---|---|
| function_typ, after the search at tt | >= 0 MHz | 74.2 MHz (code 6) | extracted, logic in d_cosim | `cal` |
| calibration, every corner | >= 0 MHz | 62.6 MHz at ss_hot (code 5) | extracted, logic in d_cosim | `cal` |
| range_low, code 15 at 0.3 V | <= 2.2 GHz | 2.085 GHz at ff_cold | extracted | `range` |
| range_high, code 0 at 0.9 V | >= 2.6 GHz | 2.677 GHz at ss_cold | extracted | `range` |
| band_overlap | >= 2 steps | 4.29 steps at ss_cold | extracted | `range` |
| band_overlap_mismatch, 8 samples | >= 2 steps | 5.11 steps | extracted | `range` |
| fine_range | >= 3 steps | 5.38 steps at ss_cold | extracted | `range` |
| startup, EN to 300 mV | <= 50 ns | 11.7 ns at ss_hot, code 15, 0.3 V | extracted | `startup` |
| startup_chain, EN to the first DIV8 edge after the tank runs | <= 100 ns | 12.5 ns at ss_hot, code 15, 0.3 V | extracted | `startup` |
| buffer_stability | >= 45 deg | 101.8 deg at ff_cold | schematic | `bufloop` |
| drift, band frozen at 27 C, both count readings | >= 0 MHz | 52.9 MHz at ff_cold | extracted | `drift` |
| current at 1.2 V, tt | <= 9 mA | 7.74 mA (code 0) | extracted | `current` |
| phase_noise, 1 MHz at tt, estimate from `.noise` | <= -108 dBc/Hz | -112.9 dBc/Hz (code 6, 2.4 GHz) | model, extracted blocks | `model` |
| agreement, model against the whole IP, 16 codes at 0.6 V | <= 1.5% | 0.93% at ss_cold | model, extracted | `agree` |
| logic_bench, logic_reset | 0 | 0 failures (17 cases), 0 unknown outputs | RTL in Icarus, model tables | `logic` |
| flow_setup, flow_hold, 5% derate | >= 0 ns | 0.758 ns setup (slow), 0.053 ns hold (fast) | OpenROAD, routed | `flow` |
| flow_derate, flow_routing | >= 5%, 0 | 5%, 0 violations | OpenROAD, routed | `flow` |
| search_margin, search rule on the run's frequencies (own row) | >= 0 MHz | 68.3 MHz at ss_hot, 53.9 MHz over 8 samples | extracted | `range` |
| buffer_division, 0.35 V at 2.0 and 3.0 GHz (own row) | <= 0.1 | 2e-5 | schematic | `buffer` |
| bank_settle, off plates after code 8 to 4 (own row) | <= 10 mV | 3.2 mV at ss_cold | bank extracted | `bank_settle` |
| gate_precharge, 20 us after IREF (own row) | <= 10 mV | 8.9 mV at ss_hot | extracted | `precharge` |
| window_offset_from_zero, first window against VB before hold (own row) | <= 10 mV | 5.6 mV at tt | extracted, logic in d_cosim | `cal` |
| window_offset_from_vdd, first window against VB before hold (own row) | <= 10 mV | 3.8 mV at ff_cold | extracted | `bias` |
| gate_shift, code 0 at 0.3, 0.6 and 0.9 V (own row) | <= 10 mV | 5.7 mV at ff_cold, 0.3 V | extracted | `gate_shift` |
| bias_noise, bias network at 1 MHz, estimate from `.noise` (own row) | <= -125 dBc/Hz | -126.6 dBc/Hz at ss_hot | extracted | `bias_noise` |
| bias_margin (own row) | >= 100 mV | 30 mV at ss_cold, missed | extracted | `bias` |
| phase_noise_stretch (stretch) | <= -115 dBc/Hz | -112.9 dBc/Hz, missed | model, extracted blocks | `model` |
| pushing_stretch, worse of static and dynamic (stretch) | <= 100 MHz/V | 431.4 MHz/V at ss_hot, missed | extracted | `pushing` |

The drawn blocks' own rows, on their extracted netlists: the varactor's capacitance ratio
is 2.71 to 2.85 (at least 2.5), the bank's step is 56.8 to 71.9 fF (53 to 88), and the
core's negative conductance is 11.5 mS at ss_hot against its 15.4 (missed). Supply pushing
is 47 to 138 MHz/V for slow supply changes and 278 to 431 MHz/V for a step with the tank
running. The `range` bench also prints the span of each half of the VTUNE window. The
least is 1.67 band steps (0.6 to 0.9 V at ss_hot), against the 2.5 that the calibration
budget assumes. The least amplitude is 429 mV peak differential (ss_hot, code 15). The
stress run (`make stress`, outside CI, core, bank and varactor extracted) finds the pair at
1.625 V at ff_cold, code 0, against the kit's 1.6 V. The datasheet's curves (`doc/*.png`)
are made by `make plots` (`doc/curves.py`) from the run folder of the same CI run, and the
drawn blocks are in `doc/layout.png`, made by `make layout-plot` on this design.

![Core, bank and varactor](doc/layout.png)

## Commands

`make run` runs the whole IP at typical: the amplitude search and the band search on
transistors with the logic in ngspice's d_cosim, then the frequency at VTUNE 0.3 and 0.9 V
with both codes held, and prints them. Alone it takes about @@RUNTIME@@ minutes of CPU.

`make test` runs what CI runs: pytest, a docutils rendering of every document under `doc/`
that fails on any warning, then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. Each run also plants its configuration's faults
(`tests/faults/`) in a copy of the project and expects a check to fail: two slips in the
layout script (the core's pair drains, the bank's driver risers on the wrong tracks),
caught by LVS, a decimal slip in the buffer's load resistors, caught by the `current` row,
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
| `nartune/` | Python package: the model and its block runs, the agreement, drift and logic-case benches, measurements, band figures, sizing swarm, finger joining |
| `layout/` | gdstk script that draws the core, bank and varactor from the kit's PCells |
| `signoff/` | configuration, the locked limits, `pending` |
| `flow/` | the stock OpenROAD flow's configuration for `nartune_cal` and the script that runs it |
| `doc/` | datasheet, design review, design notes, sizing, the curves, the layout plot and their generators |
| `tests/` | pytest cases, `tests/cases/` for inputs written here |
