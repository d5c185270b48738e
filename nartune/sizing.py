"""Parasitic-aware sizing of the Nartune tank and core by particle swarm.

Each candidate is written into copies of the cell files and judged by two short
small-signal benches: resonance and net conductance at codes 0, 5, 6 and 15 and
VTUNE 0.3, 0.6 and 0.9 V at tt, and the start-up margin at ss_hot, code 15, 0.3 V.
The benches carry the coil model and the wire loads of the top level. The best
candidates are then repeated with transients at the four corners.
"""

import argparse
import json
import math
import re
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from nartune import spice, swarm

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CODES = (0, 5, 6, 15)
TUNES = (0.3, 0.6, 0.9)
SWEEP = tuple(round(-0.15 + 0.15 * index, 2) for index in range(11))
COIL_H = 2.0e-9
GATE_SWING = 0.36                # varactor gate, peak, at typical amplitude
QUADRATURE = ((0.924, 0.073), (0.383, 0.427), (-0.383, 0.427), (-0.924, 0.073))
TARGET_HZ = 2.4e9
CMIM_F_PER_UM2 = 1.5e-15
VARACTOR_F_PER_UM2 = 12.5e-15   # inversion, from the C-V bench of a 10 um x 1 um device

VARIABLES = [
    swarm.Variable("pair_w", 60, 160),
    swarm.Variable("tail_ratio", 44, 64),
    swarm.Variable("varactor_w", 180, 420),
    swarm.Variable("coupling_ratio", 4, 7),
    swarm.Variable("unit_side", 9, 13),
    swarm.Variable("switch_w", 20, 80),
    swarm.Variable("fixed_side", 12, 34),
    swarm.Variable("replica_l", 22, 34),
]

# start from the sizes in the cells
START = {"pair_w": 100, "tail_ratio": 50, "varactor_w": 290, "coupling_ratio": 5,
         "unit_side": 10.6, "switch_w": 40, "fixed_side": 24.6, "replica_l": 28}


def tune_tag(tune):
    """VTUNE in a figure name, in units of 10 mV above -1 V (0.6 V is 160)."""
    return f"{round(tune * 100) + 100:03d}"


def fingers(width, finger=2.0):
    return max(1, round(width / finger))


def device_sizes(values):
    """Instance parameters of each sized device, from one candidate."""
    pair = 2 * fingers(values["pair_w"])
    ratio = round(values["tail_ratio"])
    varactor = 2 * fingers(values["varactor_w"])
    varactor_cap = VARACTOR_F_PER_UM2 * varactor * 0.5
    coupling_side = math.sqrt(values["coupling_ratio"] * varactor_cap / CMIM_F_PER_UM2)
    switch = 2 * fingers(values["switch_w"])
    return {
        ("core", "XM1"): f"w={pair}u l=0.13u ng={pair // 2}",
        ("core", "XM2"): f"w={pair}u l=0.13u ng={pair // 2}",
        ("core", "XM5"): f"w={8 * ratio}u l=0.5u ng={4 * ratio}",
        ("varactor", "XM1"): f"w={varactor}u l=0.5u ng={varactor // 2}",
        ("varactor", "XM2"): f"w={varactor}u l=0.5u ng={varactor // 2}",
        ("varactor", "XC1"): f"w={coupling_side:.1f}u l={coupling_side:.1f}u",
        ("varactor", "XC2"): f"w={coupling_side:.1f}u l={coupling_side:.1f}u",
        ("varactor", "XR3"): f"w=1u l={values['replica_l']:.1f}u",
        ("bank", "XC1 TANKP"): f"w={values['unit_side']:.1f}u l={values['unit_side']:.1f}u",
        ("bank", "XC2 TANKN"): f"w={values['unit_side']:.1f}u l={values['unit_side']:.1f}u",
        ("bank", "XM1 PLATEP"): f"w={switch}u l=0.13u ng={switch // 2}",
        ("bank", "XCF"): f"w={values['fixed_side']:.1f}u l={values['fixed_side']:.1f}u",
    }


def resize(text, prefix, parameters):
    """Replace the size parameters on the one instance line that starts with prefix."""
    pattern = re.compile(rf"^({re.escape(prefix)}\s[^;\n]*?)((?:\s+(?:w|l|ng)=\S+)+)", re.M)
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} instance lines start with {prefix!r}, expected one")
    return pattern.sub(lambda match: f"{match.group(1)} {parameters}", text)


def write_cells(values, folder):
    """Copies of the cells with the candidate's sizes; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {path.stem: path.read_text() for path in CELLS.glob("*.spice")}
    for (cell, prefix), parameters in device_sizes(values).items():
        texts[cell] = resize(texts[cell], prefix, parameters)
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
    return folder


def tank_deck(cells, codes, tunes):
    """Small-signal deck: operating point, then resonance and net conductance per condition."""
    includes = "\n".join(f".include {cells}/{cell}.spice" for cell in
                         ("coil", "core", "bank", "varactor", "buffer", "prescaler",
                          "prescaler_dummy", "nartune_vco"))
    loops = []
    for code in codes:
        bits = [(code >> bit) & 1 for bit in range(4)]
        alters = "\n".join(f"alter VB{bit} dc = {'$supply' if bits[bit] else '0'}" for bit in range(4))
        for tune in tunes:
            tag = f"c{code}_v{tune_tag(tune)}"
            loops.append(f"""{alters}
alter VT dc = {tune}
ac lin 106 1.5e9 3.6e9
let y = 1/(v(tp)-v(tn))
let yim = imag(y)
let yre = real(y)
meas ac f_{tag} when yim=0 cross=1
meas ac g_{tag} find yre at=f_{tag}
echo f_{tag} = $&f_{tag}
echo g_{tag} = $&g_{tag}
destroy all""")
    body = "\n".join(loops)
    return f"""Nartune sizing bench, tank small-signal figures
{includes}
VDD vdd 0 {{vdd}}
IREF vdd iref 100u
VEN en 0 {{vdd}}
VT vtune 0 0.6
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
X1 tp tn vdd 0 iref en vtune b0 b1 b2 b3 clkp clkn div8 vco_tank
IAC tn tp dc 0 ac 1
.control
op
let vddnow = v(vdd)
set supply = "$&vddnow"
let gm_pair = @n.x1.xcore.xm1.nsg13_lv_nmos[gm]
let idd = -i(VDD)
echo gm_pair = $&gm_pair
echo idd = $&idd
destroy all
{body}
.endc
.end
"""


STAND_INS = {
    "buffer": ".subckt buffer INP INN CLKP CLKN VDD VSS\nC1 INP VSS 25f\nC2 INN VSS 25f\n.ends\n",
    "prescaler": ".subckt prescaler CLK DIV8 VDD VSS\n.ends\n",
    "prescaler_dummy": ".subckt prescaler_dummy CLK VDD VSS\n.ends\n",
}


def figures_of(values, folder):
    cells = write_cells(values, Path(folder) / "cells")
    # The divider reaches the tank only through the buffer, so it is left out here
    # to keep each candidate to seconds. A missing buffer is replaced by its input load.
    for cell, text in STAND_INS.items():
        if cell != "buffer" or not (cells / f"{cell}.spice").exists():
            (cells / f"{cell}.spice").write_text(text)
    typical = spice.Deck(tank_deck(cells, CODES, SWEEP), corner="tt", name="tt", timeout=120)
    hot = spice.Deck(tank_deck(cells, (15,), (0.3,)), corner="ss_hot", name="ss_hot", timeout=120)
    results = [spice.run_deck(deck, Path(folder) / deck.name) for deck in (typical, hot)]
    return results[0].figures, results[1].figures


def effective_frequency(typical, code, tune, swing=GATE_SWING):
    """Large-signal frequency at one VTUNE from the small-signal sweep over VTUNE.

    The varactor sees the tank swing on its gate, so its fundamental capacitance is
    C(v) averaged over one cycle with weight 2 sin^2(theta) / pi. We take that average
    of the whole tank capacitance by a four-point rule and turn it back into frequency.
    """
    grid = sorted((int(key.split("_v")[1]) - 100) / 100 for key in typical if key.startswith(f"f_c{code}_v"))
    capacitance = [1 / ((2 * math.pi * typical[f"f_c{code}_v{tune_tag(v)}"]) ** 2 * COIL_H) for v in grid]
    total = 0.0
    for cosine, weight in QUADRATURE:
        total += weight * float(np.interp(tune + swing * cosine, grid, capacitance))
    return 1 / (2 * math.pi * math.sqrt(total * COIL_H))


def cost(typical, hot):
    """Half spans and the code of 2.4 GHz held to their budgets, start-up margin, then Q."""
    frequency = {(code, tune): effective_frequency(typical, code, tune) for code in CODES for tune in TUNES}
    step = frequency[(5, 0.6)] - frequency[(6, 0.6)]
    if step <= 0:
        return math.inf, {}
    middle = 0.5 * (frequency[(5, 0.6)] + frequency[(6, 0.6)])
    lower = min(frequency[(code, 0.6)] - frequency[(code, 0.3)] for code in CODES) / step
    upper = min(frequency[(code, 0.9)] - frequency[(code, 0.6)] for code in CODES) / step

    # start-up: pair's negative conductance against the tank's own loss
    negative = hot["gm_pair"] / 2
    loss = hot[f"g_c15_v{tune_tag(0.3)}"] + negative
    margin = negative / loss if loss > 0 else math.inf

    # loaded Q at code 5, 0.6 V, from the on-state loss
    loss_typical = typical[f"g_c5_v{tune_tag(0.6)}"] + typical["gm_pair"] / 2
    omega = 2 * math.pi * typical[f"f_c5_v{tune_tag(0.6)}"]
    quality = omega * (1 / (omega ** 2 * COIL_H)) / loss_typical

    total = ((middle - TARGET_HZ) / 20e6) ** 2
    total += 4 * max(0.0, 2.8 - lower) ** 2 + 4 * max(0.0, 2.8 - upper) ** 2
    total += 10 * max(0.0, 2.0 - margin) ** 2
    total += 10 * max(0.0, typical["idd"] * 1e3 - 6.0) ** 2
    total -= 0.05 * quality
    detail = {"middle_ghz": middle / 1e9, "step_mhz": step / 1e6, "lower_steps": lower,
              "upper_steps": upper, "startup_margin": margin, "q": quality,
              "idd_ma": typical["idd"] * 1e3}
    return total, detail


class Problem:
    def __init__(self, folder, workers):
        self.folder = Path(folder)
        self.workers = workers
        self.count = 0
        self.details = []

    def evaluate(self, candidates):
        from concurrent.futures import ThreadPoolExecutor

        def one(values):
            self.count += 1
            run = self.folder / f"candidate_{self.count:04d}"
            try:
                typical, hot = figures_of(values, run)
                result = cost(typical, hot)
            except (spice.SpiceError, KeyError, ValueError) as error:
                print(f"candidate failed: {error}", file=sys.stderr)
                return math.inf, {}
            finally:
                shutil.rmtree(run, ignore_errors=True)
            return result

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            outcomes = list(pool.map(one, candidates))
        for values, (total, detail) in zip(candidates, outcomes):
            self.details.append({"values": values, "cost": total, **detail})
        return [total for total, _ in outcomes]


def transient_check(values, folder, corners=("tt", "ss_hot", "ss_cold", "ff_cold"), workers=4):
    """Frequency and amplitude at codes 0 and 15 from a short transient at each corner."""
    cells = write_cells(values, Path(folder) / "cells")
    decks = []
    for corner in corners:
        for code in (0, 15):
            decks.append(spice.Deck(transient_deck(cells, code, 0.3), corner=corner,
                                    name=f"{corner}_c{code}", timeout=900,
                                    figures=("frequency", "amplitude")))
    results = spice.run_decks(decks, workers=workers, folder=Path(folder) / "tran", errors="return")
    return {deck.name: (result.figures if not isinstance(result, Exception) else {"error": str(result)})
            for deck, result in zip(decks, results)}


def transient_deck(cells, code, tune):
    includes = "\n".join(f".include {cells}/{cell}.spice" for cell in
                         ("coil", "core", "bank", "varactor", "buffer", "prescaler",
                          "prescaler_dummy", "nartune_vco"))
    sources = "\n".join(f"VB{bit} b{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(4))
    return f"""Nartune sizing check, transient at one code
{includes}
VDD vdd 0 {{vdd}}
IREF vdd iref 100u
VEN en 0 pwl(0 0 2n 0 2.2n {{vdd}})
VT vtune 0 {tune}
{sources}
X1 tp tn vdd 0 iref en vtune b0 b1 b2 b3 clkp clkn div8 vco_tank
IKICK tp tn pwl(0 0 2n 0 2.1n 50u 2.2n 0)
.option method=gear reltol=1e-4
.control
save v(tp) v(tn)
tran 6p 90n 0 6p
let vd = v(tp)-v(tn)
meas tran period trig vd val=0 td=60n rise=1 targ vd val=0 td=60n rise=41
meas tran amplitude max vd from=80n to=90n
let frequency = 40/period
echo frequency = $&frequency
echo amplitude = $&amplitude
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nartune.sizing",
                                     description="Swarm sizing of the Nartune tank and core.")
    parser.add_argument("--particles", type=int, default=12)
    parser.add_argument("--iterations", type=int, default=10)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--leaders", type=int, default=5)
    parser.add_argument("--tunnel", type=Path, help="JSON list of candidates that failed the corner transients")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "sizing" / "result.json")
    parser.add_argument("--apply", action="store_true", help="write the winner's sizes into cells/")
    arguments = parser.parse_args(argv)

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="sizing-", dir=arguments.output.parent))
    problem = Problem(folder, arguments.workers)
    tunnel = json.loads(arguments.tunnel.read_text()) if arguments.tunnel else []

    started = time.monotonic()
    start_cost = problem.evaluate([START])[0]
    result = swarm.search(VARIABLES, problem.evaluate, particles=arguments.particles,
                          iterations=arguments.iterations, seed=arguments.seed, tunnel=tunnel,
                          report=lambda iteration, best: print(f"iteration {iteration + 1}: best cost {best:.4g}",
                                                                file=sys.stderr))
    best, best_cost = (result.best, result.best_cost) if result.best_cost < start_cost else (START, start_cost)
    searched = time.monotonic() - started

    leaders = [values for values, _ in result.leaders(arguments.leaders)]
    checks = {}
    for index, values in enumerate(leaders):
        checks[index] = {"values": values, "transient": transient_check(values, folder / f"leader_{index}",
                                                                        workers=arguments.workers)}
    checked = time.monotonic() - started - searched

    detail = next((entry for entry in problem.details if entry["values"] == best), {})
    summary = {"seed": arguments.seed, "particles": arguments.particles, "iterations": arguments.iterations,
               "evaluations": problem.count, "search_s": round(searched, 1), "check_s": round(checked, 1),
               "start_cost": start_cost, "best": best, "best_cost": best_cost, "best_detail": detail,
               "leaders": checks}
    arguments.output.write_text(json.dumps(summary, indent=2) + "\n")
    print(json.dumps({key: summary[key] for key in ("best", "best_cost", "best_detail", "search_s")}, indent=2))

    if arguments.apply:
        for (cell, prefix), parameters in device_sizes(best).items():
            path = CELLS / f"{cell}.spice"
            path.write_text(resize(path.read_text(), prefix, parameters))
    shutil.rmtree(folder, ignore_errors=True)
    return 0 if math.isfinite(best_cost) else 1


if __name__ == "__main__":
    sys.exit(main())
