"""Temperature drift with the band frozen, on transistors.

The search is run at 27 C by its own decision rule (nartune.search, held equal to
the RTL by the logic bench's cases) on frequencies simulated at VTUNE 0.6 V, for
every way the window counts can read. Each code that the search can end on is then
frozen and simulated at -40, 27 and 125 C at VTUNE 0.3 and 0.9 V, at the process and
supply of the sign-off corner. Every point starts from its own DC state.
"""

import os
import re
import sys
from pathlib import Path

from nartune import measure, search, spice

ROOT = Path(__file__).resolve().parent.parent
TARGET_MHZ = 2400.0
SEARCH_TEMP = 27
SWEEP_TEMPS = (-40, 27, 125)
STEP_S = 12e-12
PERIODS = 10


def with_temperature(header, temperature):
    """The sign-off header with its .temp line set to another temperature."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.M)
    if len(pattern.findall(header)) != 1:
        raise ValueError("the corner header must hold exactly one .temp line")
    return pattern.sub(f".temp {temperature:g}", header)


def point_deck(header, netlist, stdcells, code, vtune, temperature):
    """One code at one VTUNE and temperature, from its own DC state."""
    return f"""Nartune drift, code {code} at {vtune:g} V and {temperature:g} C
{with_temperature(header, temperature)}
.include {stdcells}
.include {netlist}
.include {ROOT}/benches/nartune_front.inc
.param code = {code}
.param vtune = {vtune:g}
.include {ROOT}/benches/nartune_code.inc
VEN en_src 0 {{vdd}}
REN en_src en 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)
.option method=trap reltol=1e-3
.control
save v(tankp) v(tankn)
tran {STEP_S:g} 10n 0 {STEP_S:g}
let vd = v(tankp) - v(tankn)
meas tran period trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise={PERIODS + 1}
let shown = {PERIODS} / period
echo shown_hz = $&shown
.endc
.end
"""


def margin(f30, f90):
    """MHz by which 2.4 GHz lies inside the band from 0.3 to 0.9 V; negative outside."""
    return min(TARGET_MHZ - f30, f90 - TARGET_MHZ)


class Bench:
    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.stdcells = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                         / "spice" / "sg13g2_stdcell.spice")
        self.cache = {}

    def frequency_mhz(self, code, vtune, temperature):
        key = (code, vtune, temperature)
        if key not in self.cache:
            name = f"code{code}_{round(vtune * 100)}_{temperature:g}C"
            deck = spice.Deck(point_deck(self.header, self.netlist, self.stdcells, code, vtune, temperature),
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
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this under the sign-off command", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, folder / "drift")
    except (spice.SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
