"""Temperature drift with the band frozen, on transistors.

The search is run at 27 C by its own decision rule (nartune.search, held equal to
the RTL by the logic bench's cases) on frequencies simulated at VTUNE 0.6 V, one
trial code at a time. The chosen code is then frozen and simulated at -40 and 125 C
at VTUNE 0.3 and 0.9 V, at the process and supply of the sign-off corner.
"""

import os
import re
import sys
from pathlib import Path

from nartune import search, spice

ROOT = Path(__file__).resolve().parent.parent
TARGET_MHZ = 2400.0
SEARCH_TEMP = 27
SWEEP_TEMPS = (-40, 125)


def with_temperature(header, temperature):
    """The sign-off header with its .temp line set to another temperature."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.M)
    if len(pattern.findall(header)) != 1:
        raise ValueError("the corner header must hold exactly one .temp line")
    return pattern.sub(f".temp {temperature:g}", header)


def code_deck(header, netlist, stdcells, code, temperature):
    """One code at one temperature: frequency at VTUNE 0.3, 0.6 and 0.9 V."""
    levels = "\n".join(f"VBAND{bit} band{bit}_src 0 {{{(code >> bit) & 1}*vddd}}\n"
                       f"RBAND{bit} band{bit}_src band{bit} 100" for bit in range(4))
    return f"""Nartune drift, code {code} at {temperature:g} C
{with_temperature(header, temperature)}
.include {stdcells}
.include {netlist}
.include {ROOT}/benches/nartune_dut.inc
{levels}
VEN en_src 0 {{vdd}}
REN en_src en 100
VTUNE vtune_src 0 pwl(0 0.3 31n 0.3 32n 0.6 51n 0.6 52n 0.9)
RTUNE vtune_src vtune 100
CTUNE vtune 0 20p
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 100u 0.3n 0)
.option method=gear reltol=1e-3
.control
save v(tankp) v(tankn)
tran 7p 72n 0 7p
let vd = v(tankp) - v(tankn)
meas tran p30 trig vd val=0 td=20n rise=1 targ vd val=0 td=20n rise=21
meas tran p60 trig vd val=0 td=41n rise=1 targ vd val=0 td=41n rise=21
meas tran p90 trig vd val=0 td=62n rise=1 targ vd val=0 td=62n rise=21
let f30 = 20 / p30 / 1e6
let f60 = 20 / p60 / 1e6
let f90 = 20 / p90 / 1e6
echo f30_mhz = $&f30
echo f60_mhz = $&f60
echo f90_mhz = $&f90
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
        self.runs = 0

    def frequencies(self, code, temperature):
        self.runs += 1
        deck = spice.Deck(code_deck(self.header, self.netlist, self.stdcells, code, temperature),
                          corner=None, kit="ihp-sg13g2", figures=("f30_mhz", "f60_mhz", "f90_mhz"),
                          timeout=1800, name=f"code{code}_{temperature:g}C")
        result = spice.run_deck(deck, self.folder / f"{self.runs:02d}_{deck.name}")
        return result.figures


def run(header, netlist, folder):
    bench = Bench(header, netlist, folder)
    at_search = {}

    def count(code):
        if code not in at_search:
            at_search[code] = bench.frequencies(code, SEARCH_TEMP)
        return search.window_count(at_search[code]["f60_mhz"] * 1e6)

    chosen = search.band_search(count)
    code = chosen.code
    figures = {"band": code}
    worst = margin(at_search[code]["f30_mhz"], at_search[code]["f90_mhz"])
    figures["margin_27c_mhz"] = worst
    for temperature in SWEEP_TEMPS:
        swept = bench.frequencies(code, temperature)
        value = margin(swept["f30_mhz"], swept["f90_mhz"])
        figures[f"margin_{'m40' if temperature < 0 else temperature}c_mhz"] = value
        worst = min(worst, value)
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
