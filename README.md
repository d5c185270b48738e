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

Every figure below comes from one whole `signoff run signoff/nartune.toml` on this
machine (SIGNOFF OPEN, 44.7 minutes and 207 user CPU minutes for the whole .ci/run on a clean clone, 8 cores), on schematics with estimated wire loads. The core and bank are
drawn, DRC-clean and matched by LVS in their own configurations (`signoff/core.toml`,
`signoff/bank.toml`), but the whole IP is not yet simulated on their extracted netlists,
so the rows that the specification asks of an extracted layout are met only on the
schematic. The model is not built yet. Rows not met or not built are in
`signoff/pending`, which CI prints.

| Row | Limit | Worst, where | Source | Bench |
|---|---|---|---|---|
| function_typ, after the search at tt | >= 0 MHz | 38.3 MHz (code 7) | schematic, logic in d_cosim | `cal` |
| calibration, every corner | >= 0 MHz | 36.7 MHz at ss_cold (75.7 at ff_cold) | schematic, logic in d_cosim | `cal` |
| range_low, code 15 at 0.3 V | <= 2.2 GHz | 2.117 GHz at ff_cold | schematic (extracted asked) | `range` |
| range_high, code 0 at 0.9 V | >= 2.6 GHz | 2.639 GHz at ss_cold | schematic (extracted asked) | `range` |
| band_overlap | >= 2 steps | 4.62 steps at ss_cold | schematic (extracted asked) | `range` |
| band_overlap_mismatch, 8 samples | >= 2 steps | 5.47 steps | schematic (extracted asked) | `range` |
| fine_range | >= 3 steps | 5.69 steps at ss_cold | schematic (extracted asked) | `range` |
| startup, EN to 300 mV | <= 50 ns | 12.2 ns at ss_hot, code 15, 0.3 V | schematic (extracted asked) | `startup` |
| startup_chain, EN to first DIV8 edge | <= 100 ns | 7.0 ns at ss_cold, code 0, 0.9 V | schematic (extracted asked) | `startup` |
| buffer_stability | >= 45 deg | 101.8 deg at ff_cold | schematic | `bufloop` |
| drift, band frozen at 27 C, both count readings | >= 0 MHz | 34.8 MHz at ff_cold | schematic | `drift` |
| current at 1.2 V, tt | <= 9 mA | 7.36 mA (code 0) | schematic | `current` |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | `logic` |
| search_margin, search rule on the run's frequencies (own row) | >= 0 MHz | 64.6 MHz at ss_hot, 55.9 MHz over 8 samples | schematic | `range` |
| buffer_division, 0.35 V at 2.0 and 3.0 GHz (own row) | <= 0.1 | 2e-5 | schematic | `buffer` |
| gate_precharge, 20 us after IREF (own row) | <= 10 mV | 1.5 mV at ss_hot | schematic | `precharge` |
| window_offset_from_zero, first window (own row) | <= 10 mV | 1.6 mV at ss_hot | schematic, logic in d_cosim | `cal` |
| window_offset_from_vdd, first window (own row) | <= 10 mV | 5.4 mV at ff_cold | schematic | `bias` |
| bias_margin (own row) | >= 100 mV | 30 mV at ss_cold, missed | schematic | `bias` |
| gate_shift (own row) | <= 10 mV | 73 mV at ss_cold by a method that overstates it, missed | schematic | `bias` |
| pushing_stretch (stretch) | <= 100 MHz/V | 127.8 MHz/V at ss_hot, missed | schematic | `pushing` |
| phase_noise, agreement, flow rows | | not built | | |

The `range` bench also prints the span of each half of the VTUNE window. The least is
1.91 band steps (0.6 to 0.9 V at ss_hot), against the 2.5 that the calibration budget
assumes. The least amplitude is 458 mV peak differential (ss_hot). The stress run
(`make stress`, outside CI) finds the pair at 1.655 V at ff_cold, code 0, against the
kit's 1.6 V. The band map at tt is in `doc/band_map.png`, made by `make plots` from the
same run.

## Commands

`make run` runs the whole IP at typical: the search on transistors with the logic in
ngspice's d_cosim, then the frequency at VTUNE 0.3 and 0.9 V, and prints them. It takes
about 26 minutes of one core.

`make test` runs what CI runs: pytest, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

`make size` runs the particle swarm that sized the tank and core (`doc/sizing.rst`).

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, Magic, Netgen and KLayout for the drawn blocks, and Python 3.11 with numpy, pytest, gdstk and the klayout module (matplotlib for `make plots`). `.ci/run` installs the Python and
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
| `doc/` | datasheet, design review, design notes, sizing, the band map and its generator |
| `tests/` | pytest cases, `tests/cases/` for inputs written here |
