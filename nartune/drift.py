"""Temperature drift with the band and tail codes frozen, on transistors.

Both searches are run at 27 C by their own decision rules (nartune.search, held equal
to the RTL by the logic bench's cases): the tail code on the comparator's decisions at
code 8 and 0.6 V, then the band code on frequencies simulated at VTUNE 0.6 V, for every
way the window counts can read. Each band code that the search can end on is then
frozen with the tail code and simulated at -40, 27 and 125 C at VTUNE 0.3 and 0.9 V, at
the process and supply of the sign-off corner. Every point starts from its own DC state.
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


def point_deck(header, netlist, code, vtune, temperature, tail):
    """One code at one VTUNE and temperature, from its own DC state."""
    body = f"""{blocks.front_end(code, vtune, tail)}.option method=trap reltol=1e-3
.control
save v(tankp) v(tankn)
tran {STEP_S:g} 10n 0 {STEP_S:g}
let vd = v(tankp) - v(tankn)
let period = -1
let swing = -1
meas tran period trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise={PERIODS + 1}
meas tran swing max vd from=6n to=10n
let shown = {PERIODS} / period
echo shown_hz = $&shown
echo swing_v = $&swing
.endc
"""
    return blocks.deck_text(f"Nartune drift, code {code} at {vtune:g} V and {temperature:g} C",
                            with_temperature(header, temperature), netlist, body)


def margin(f30, f90):
    """MHz by which 2.4 GHz lies inside the band from 0.3 to 0.9 V; negative outside."""
    return min(TARGET_MHZ - f30, f90 - TARGET_MHZ)


class Bench:
    def __init__(self, header, netlist, folder, tail):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.tail = tail
        self.cache = {}

    def point(self, code, vtune, temperature):
        """Frequency in MHz and swing in V peak differential."""
        key = (code, vtune, temperature)
        if key not in self.cache:
            name = f"code{code}_{round(vtune * 100)}_{temperature:g}C"
            deck = spice.Deck(point_deck(self.header, self.netlist, code, vtune, temperature, self.tail),
                              corner=None, kit="ihp-sg13g2", figures=("shown_hz", "swing_v"), timeout=900, name=name)
            result = spice.run_deck(deck, self.folder / f"{len(self.cache):02d}_{name}")
            shown = result.figures["shown_hz"]
            if shown <= 0 or result.figures["swing_v"] <= 0:
                raise spice.SpiceError(f"{name}: the tank does not oscillate")
            self.cache[key] = (measure.trapezoidal_frequency(shown, STEP_S) / 1e6, result.figures["swing_v"])
        return self.cache[key]

    def frequency_mhz(self, code, vtune, temperature):
        return self.point(code, vtune, temperature)[0]


def run(header, netlist, folder):
    folder = Path(folder)
    tail = blocks.tail_code(spice.with_temperature(header, SEARCH_TEMP), netlist, folder / "tail")
    bench = Bench(header, netlist, folder, tail)
    ends = search.reachable_codes(lambda code: bench.frequency_mhz(code, 0.6, SEARCH_TEMP) * 1e6)

    figures = {"tail_code": tail}
    worst = None
    swings = []
    for code in ends:
        for temperature in SWEEP_TEMPS:
            value = margin(bench.frequency_mhz(code, 0.3, temperature), bench.frequency_mhz(code, 0.9, temperature))
            label = "m40" if temperature < 0 else f"{temperature:g}"
            figures[f"margin_c{code}_{label}c_mhz"] = value
            worst = value if worst is None else min(worst, value)
            for vtune in (0.3, 0.9):
                frequency, swing = bench.point(code, vtune, temperature)
                figures[f"f_c{code}_v{round(vtune * 100)}_{label}c_mhz"] = frequency
                figures[f"swing_c{code}_v{round(vtune * 100)}_{label}c_v"] = swing
                if temperature != SEARCH_TEMP:
                    swings.append(swing)
    figures["codes_reachable"] = len(ends)
    figures["margin_mhz"] = worst
    figures["swing_max_v"] = max(swings)
    figures["swing_min_v"] = min(swings)
    return figures


def main():
    return spice.command_bench(lambda header, netlist, folder, corner: run(header, netlist, folder / "drift"))


if __name__ == "__main__":
    sys.exit(main())
