"""Temperature drift with the band frozen, on transistors.

The search is run at 27 C by its own decision rule (nartune.search, held equal to
the RTL by the logic bench's cases) on frequencies simulated at VTUNE 0.6 V, for
every way the window counts can read. Each code that the search can end on is then
frozen and simulated at -40, 27 and 125 C at VTUNE 0.3 and 0.9 V, at the process and
supply of the sign-off corner. Every point starts from its own DC state.
"""

import sys
from pathlib import Path

from nartune import blocks, measure, search, spice
from nartune.spice import with_temperature

TARGET_MHZ = 2400.0
SEARCH_TEMP = 27
SWEEP_TEMPS = (-40, 27, 125)
STEP_S = 12e-12
PERIODS = 10


def point_deck(header, netlist, code, vtune, temperature):
    """One code at one VTUNE and temperature, from its own DC state."""
    body = f"""{blocks.front_end(code, vtune)}.option method=trap reltol=1e-3
.control
save v(tankp) v(tankn)
tran {STEP_S:g} 10n 0 {STEP_S:g}
let vd = v(tankp) - v(tankn)
meas tran period trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise={PERIODS + 1}
let shown = {PERIODS} / period
echo shown_hz = $&shown
.endc
"""
    return blocks.deck_text(f"Nartune drift, code {code} at {vtune:g} V and {temperature:g} C",
                            with_temperature(header, temperature), netlist, body)


def margin(f30, f90):
    """MHz by which 2.4 GHz lies inside the band from 0.3 to 0.9 V; negative outside."""
    return min(TARGET_MHZ - f30, f90 - TARGET_MHZ)


class Bench:
    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.cache = {}

    def frequency_mhz(self, code, vtune, temperature):
        key = (code, vtune, temperature)
        if key not in self.cache:
            name = f"code{code}_{round(vtune * 100)}_{temperature:g}C"
            deck = spice.Deck(point_deck(self.header, self.netlist, code, vtune, temperature),
                              corner=None, kit="ihp-sg13g2", figures=("shown_hz",), timeout=900, name=name)
            result = spice.run_deck(deck, self.folder / f"{len(self.cache):02d}_{name}")
            shown = result.figures["shown_hz"]
            self.cache[key] = measure.trapezoidal_frequency(shown, STEP_S) / 1e6
        return self.cache[key]


def run(header, netlist, folder):
    bench = Bench(header, netlist, folder)
    ends = search.reachable_codes(lambda code: bench.frequency_mhz(code, 0.6, SEARCH_TEMP) * 1e6)

    figures = {}
    worst = None
    for code in ends:
        for temperature in SWEEP_TEMPS:
            value = margin(bench.frequency_mhz(code, 0.3, temperature), bench.frequency_mhz(code, 0.9, temperature))
            label = "m40" if temperature < 0 else f"{temperature:g}"
            figures[f"margin_c{code}_{label}c_mhz"] = value
            worst = value if worst is None else min(worst, value)
            for vtune in (0.3, 0.9):
                figures[f"f_c{code}_v{round(vtune * 100)}_{label}c_mhz"] = bench.frequency_mhz(code, vtune, temperature)
    figures["codes_reachable"] = len(ends)
    figures["margin_mhz"] = worst
    return figures


def main():
    return spice.command_bench(lambda header, netlist, folder, corner: run(header, netlist, folder / "drift"))


if __name__ == "__main__":
    sys.exit(main())
