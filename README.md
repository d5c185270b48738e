# Nartune

Nartune is a self-calibrating 2.4 GHz LC VCO on IHP SG13G2 for the clock PLL of an
accelerator chip. An NMOS cross-coupled core drives a centre-tapped 2 nH coil, a 4-bit
cap_cmim bank sets the band, and an AC-coupled inversion-mode varactor pair tunes within
it. At start-up a band search in SystemVerilog counts prescaler edges and picks the band
code that puts 2.4 GHz near the middle of the PLL's VTUNE window (0.3 to 0.9 V), so the
PLL locks at any corner from -40 to 125 C and 1.08 to 1.32 V without a per-part retune.

```
            VDD                                        clk_ref (50 MHz)
             |                                               |
        coil (2 nH, CT)                                 +-------------+
        |           |                      DIV8         | nartune_cal |
  TANKP +--+-----+--+ TANKN   buffer -> prescaler ----->|    (SV)     |--> hold, done
        |  |     |  |         (AC-coupled   (TSPC /8)    +-------------+
       var bank  core         inverters)                  ^      | band[3:0]
        |  ^ BAND ^ EN, IREF        |                     ready  |
     VTUNE  |                  CLKP, CLKN            kit buffers (sg13g2)
            +------------------------------------------------+
```

## Results

Figures are from schematic simulations (wire loads estimated, nothing drawn yet) at the
corners of the sign-off configuration, made by `signoff run signoff/nartune.toml` in the
run named beside each figure. Rows that the specification asks of an extracted layout
are met only on the schematic so far, and stay on the pending list until the layout is
drawn. Rows not met or not built are in `signoff/pending`, which CI prints.

| Row | Limit | Result | Source | Run |
|---|---|---|---|---|
| function_typ (after the search, tt) | margin >= 0 MHz | see below | schematic, logic in d_cosim | `cal` |
| calibration (every corner) | margin >= 0 MHz | see below | schematic, logic in d_cosim | `cal` |
| range_low, code 15 at 0.3 V | <= 2.2 GHz | see below | schematic | `range` |
| range_high, code 0 at 0.9 V | >= 2.6 GHz | see below | schematic | `range` |
| band_overlap | >= 2 steps | see below | schematic | `range` |
| fine_range | >= 3 steps | see below | schematic | `range` |
| startup, EN to 300 mV | <= 50 ns | see below | schematic | `startup` |
| startup_chain, EN to first DIV8 edge | <= 100 ns | see below | schematic | `startup` |
| buffer_stability | >= 45 deg | see below | schematic | `bufloop` |
| drift, band frozen at 27 C | margin >= 0 MHz | see below | schematic | `drift` |
| current at 1.2 V, tt | <= 9 mA | see below | schematic | `current` |
| logic_bench, logic_reset | 0 | see below | RTL in Icarus | `logic` |

## Commands

`make run` runs the whole IP at typical: the search on transistors with the logic in
ngspice's d_cosim, then the frequency at VTUNE 0.3 and 0.9 V, and prints them.

`make test` runs what CI runs: pytest, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

`make size` runs the particle swarm that sized the tank and core (`doc/sizing.rst`).

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3.11 with numpy and pytest. `.ci/run` installs the Python and
Debian packages and stops with an error where a tool of the machine image is missing.

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is the
state of this first cut.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, the coil model and the top level `nartune_vco` |
| `rtl/`, `tb/` | band search, its d_cosim wrapper and its Icarus testbenches |
| `benches/` | ngspice decks |
| `nartune/` | Python package: measurements, band figures, drift bench, sizing swarm |
| `signoff/` | configuration, the locked limits, `pending` |
| `doc/` | datasheet, design review, design notes, sizing |
| `tests/` | pytest cases, `tests/cases/` for inputs written here |
