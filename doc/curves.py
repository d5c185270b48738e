"""Generator of the datasheet's curves beside it, one sub-command each, from one signoff run's folder.

    make plots RUN=build/signoff/nartune    (runs: python3 doc/curves.py CURVE RUN for every curve)
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nartune import bands, model  # noqa: E402

LIMITS = ROOT / "signoff" / "nartune.limits.toml"
EXTREMES = ("ss_hot", "ff_cold")
OFFSETS = (("10khz", 1e4), ("30khz", 3e4), ("100khz", 1e5), ("300khz", 3e5), ("1mhz", 1e6), ("3mhz", 3e6),
           ("10mhz", 1e7), ("30mhz", 3e7), ("100mhz", 1e8))
TEMPERATURES = (("m40", -40), ("27", 27), ("125", 125))
STARTUP_POINTS = ((0, 0.3), (0, 0.9), (15, 0.3), (15, 0.9))
SAMPLE_NS = 0.25
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.M)
DRAWN = ("core", "bank", "varactor")


class InputError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


class Run:
    """One run folder: its values.csv and the logs of its benches, each file noted as it is read."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.sources = []
        path, text = self.read("values.csv")
        rows = list(csv.reader(text.splitlines()))
        if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: not a values table (header {rows[0] if rows else 'missing'})")
        self.values = {}
        for line, row in enumerate(rows[1:], start=2):
            if len(row) != 5:
                raise InputError(f"{path}, line {line}: {len(row)} fields, expected 5")
            name, where, value, unit, netlist = row
            self.values[(name, where)] = (number(value, f"{path}, line {line}"), unit, netlist)

    def path(self, *parts):
        path = self.folder.joinpath("spec", *parts)
        if not path.is_file():
            raise InputError(f"{path}: not found")
        if path not in self.sources:
            self.sources.append(path)
        return path

    def read(self, *parts):
        path = self.path(*parts)
        try:
            return path, path.read_text()
        except UnicodeDecodeError:
            raise InputError(f"{path}: not a text file") from None

    def value(self, row, where):
        if (row, where) not in self.values:
            raise InputError(f"{self.folder / 'spec' / 'values.csv'}: no row {row} at {where}")
        return self.values[(row, where)]

    def level(self, *folder):
        """Which drawn blocks a bench's run took from their extraction, read from its cells.spice."""
        path, text = self.read(*folder, "cells.spice")
        extracted = [cell for cell in DRAWN if cell in EXTRACTED.findall(text)]
        if not re.search(r"^\.subckt\s", text, re.M | re.I):
            raise InputError(f"{path}: no subcircuits")
        if not extracted:
            return "transistors, schematic"
        if len(extracted) == 1:
            return f"transistors, {extracted[0]} extracted"
        return f"transistors, {', '.join(extracted[:-1])} and {extracted[-1]} extracted"


def log_figures(text, names, source):
    """The figures `names` from a log's `name = number` lines, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise InputError(f"{source}: figure {name} is printed twice")
            found[name] = number(match.group(2), f"{source}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{source}: no figure {missing[0]}" + (f" and {len(missing) - 1} more" if missing[1:] else ""))
    return found


def agrees(value, printed, what, tolerance=2e-5, least=1e-9, against="values.csv"):
    """A figure against the same figure elsewhere in the run, both printed to 6 digits."""
    if not math.isclose(value, printed, rel_tol=tolerance, abs_tol=least):
        raise InputError(f"{what}: {value:.6g}, but {printed:.6g} in {against}; are both from one run?")


def limit(run, row, bound):
    run.sources.append(LIMITS.relative_to(ROOT))
    try:
        rows = [item for item in tomllib.loads(LIMITS.read_text()).get("spec", []) if item.get("name") == row]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{LIMITS}: {error}") from None
    if len(rows) != 1 or bound not in rows[0]:
        raise InputError(f"{LIMITS}: no {bound} for row {row}")
    return float(rows[0][bound])


# readings, one for each curve

def read_bands(run, corner="tt"):
    log, text = run.read("range", corner, "run.log")
    try:
        frequency = bands.read_frequencies(text)
    except ValueError as error:
        raise InputError(f"{log}: {error}") from None
    agrees(frequency[(15, 30)] / 1e3, run.value("range_low", corner)[0], f"{log}: code 15 at 0.3 V")
    agrees(frequency[(0, 90)] / 1e3, run.value("range_high", corner)[0], f"{log}: code 0 at 0.9 V")
    return {"corner": corner, "frequency": frequency, "level": run.level("range", corner)}


def read_tuning(run, corners):
    """Range points and the agreement bench's model at each corner; the model is checked
    against the frequencies that its own bench printed at 0.6 V."""
    panels = []
    for corner in corners:
        points = read_bands(run, corner)
        folder = ("agree", corner)
        error_pct = run.value("agreement", corner)[0]
        path = run.path(*folder, "parameters.json")
        tunes = [round(0.3 + 0.01 * step, 2) for step in range(61)]
        try:
            parameters = model.Parameters.load(path)
            curves = {code: [model.frequency(parameters, code, tune) / 1e6 for tune in tunes] for code in bands.CODES}
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
        if parameters.corner != corner:
            raise InputError(f"{path}: parameters of corner {parameters.corner}, expected {corner}")
        log, text = run.read(*folder, "command.log")
        printed = log_figures(text, [f"f_c{code}_model_mhz" for code in bands.CODES], log)
        for code in bands.CODES:
            agrees(curves[code][tunes.index(0.6)], printed[f"f_c{code}_model_mhz"], f"{path}: code {code} at 0.6 V",
                   against=f"{log} (does nartune.model still give what the bench printed?)")
        points.update(tunes=tunes, model=curves, error_pct=error_pct,
                      model_level=run.level(*folder))
        panels.append(points)
    levels = {(panel["level"], panel["model_level"]) for panel in panels}
    if len(levels) != 1:
        raise InputError(f"the corners' runs differ in their netlists ({'; '.join(map(str, sorted(levels)))})")
    return panels


def read_samples(text, source):
    """`startup_sample TIME ENVELOPE DIV8` lines, times from EN, in one unbroken 0.25 ns grid."""
    samples = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("startup_sample"):
            continue
        if words[0] == "startup_sample_failed":
            raise InputError(f"{source}: a window's measure failed ({line.strip()!r})")
        if words[0] != "startup_sample" or len(words) != 4:
            raise InputError(f"{source}: unparsed line {line.strip()!r}")
        samples.append(tuple(number(word, f"{source}: {line.strip()!r}") for word in words[1:]))
    if len(samples) < 2:
        raise InputError(f"{source}: no sampled trace (startup_sample lines)")
    for before, after in zip(samples, samples[1:]):
        if not math.isclose(after[0] - before[0], SAMPLE_NS, abs_tol=1e-3):
            raise InputError(f"{source}: samples at {before[0]:g} and {after[0]:g} ns are not {SAMPLE_NS} ns apart")
    return samples


def read_startup(run, corners):
    panels = []
    for corner in corners:
        traces, levels = [], []
        for code, vtune in STARTUP_POINTS:
            where = f"{corner} code={code} vtune={vtune:g}"
            log, text = run.read("startup", f"{corner}_code_{code}_vtune_{vtune:g}", "run.log")
            figures = log_figures(text, ["t_start_ns", "t_div_ns"], log)
            agrees(figures["t_start_ns"], run.value("startup", where)[0], f"{log}: t_start_ns")
            agrees(figures["t_div_ns"], run.value("startup_chain", where)[0], f"{log}: t_div_ns")
            samples = read_samples(text, log)
            if samples[0][0] > 0 or samples[-1][0] < figures["t_div_ns"]:
                raise InputError(f"{log}: the trace from {samples[0][0]:g} to {samples[-1][0]:g} ns misses EN "
                                 f"or the first DIV8 edge at {figures['t_div_ns']:g} ns")
            traces.append({"code": code, "vtune": vtune, "samples": samples, **figures})
            levels.append(run.level("startup", f"{corner}_code_{code}_vtune_{vtune:g}"))
        if len(set(levels)) != 1:
            raise InputError(f"the start-up runs at {corner} differ in their netlists "
                             f"({'; '.join(sorted(set(levels)))})")
        panels.append({"corner": corner, "traces": traces, "level": levels[0]})
    return panels


def read_noise(run, corner="tt"):
    log, text = run.read("model", corner, "command.log")
    figures = log_figures(text, [f"pn_{label}_dbc" for label, _ in OFFSETS], log)
    agrees(figures["pn_1mhz_dbc"], run.value("phase_noise", corner)[0], f"{log}: pn_1mhz_dbc")
    return {"corner": corner, "offsets": [offset for _, offset in OFFSETS], "level": run.level("model", corner),
            "dbc": [figures[f"pn_{label}_dbc"] for label, _ in OFFSETS], "limit": limit(run, "phase_noise", "max")}


def read_drift(run, corner="tt"):
    """The drift bench's frozen codes at VTUNE 0.3 and 0.9 V, and the model's calibrated code at 0.6 V."""
    log, text = run.read("drift", corner, "command.log")
    figures = log_figures(text, ["codes_reachable", "margin_mhz"], log)
    agrees(figures["margin_mhz"], run.value("drift", corner)[0], f"{log}: margin_mhz")
    codes = sorted({int(code) for code in re.findall(r"^\s*f_c(\d+)_v30_27c_mhz\s*=", text, re.M)})
    if len(codes) != figures["codes_reachable"]:
        raise InputError(f"{log}: frequencies of {len(codes)} codes, but {figures['codes_reachable']:g} reachable")
    names = [f"f_c{code}_v{tune}_{label}c_mhz" for code in codes for tune in (30, 90) for label, _ in TEMPERATURES]
    frequency = log_figures(text, names, log)
    margins = log_figures(text, [f"margin_c{code}_{label}c_mhz" for code in codes for label, _ in TEMPERATURES], log)
    target = model.TARGET_HZ / 1e6
    for code in codes:
        for label, _ in TEMPERATURES:
            low, high = frequency[f"f_c{code}_v30_{label}c_mhz"], frequency[f"f_c{code}_v90_{label}c_mhz"]
            agrees(min(target - low, high - target), margins[f"margin_c{code}_{label}c_mhz"],
                   f"{log}: margin of code {code} at {label} C from its frequencies", least=0.05,
                   against="its margin line")

    model_log, model_text = run.read("model", corner, "command.log")
    names = ["code"] + [f"f_{label}c_mhz" for label, _ in TEMPERATURES]
    modelled = log_figures(model_text, names, model_log)
    return {"corner": corner, "codes": codes, "frequency": frequency, "level": run.level("drift", corner),
            "model_level": run.level("model", corner), "model_code": int(modelled["code"]),
            "model": [modelled[f"f_{label}c_mhz"] for label, _ in TEMPERATURES]}


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output, curve, run, words):
    """Write through a temporary name, so that a failed save leaves nothing behind."""
    import io

    import matplotlib
    from PIL import Image, PngImagePlugin

    sources = ", ".join(str(path) for path in run.sources)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    # A palette of 64 colours keeps a curve of 16 coloured lines to a few tens of kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", words)
    text.add_text("Source", sources)
    text.add_text("Description", f"Generated by doc/curves.py {curve} from {sources}; {words}")
    text.add_text("Software", f"doc/curves.py, matplotlib {matplotlib.__version__}")
    temporary = Path(output).with_name(f".{Path(output).name}.partial")
    try:
        image.save(temporary, format="PNG", pnginfo=text, optimize=True)
        os.replace(temporary, output)
    finally:
        temporary.unlink(missing_ok=True)


def draw_bands(reading, output, run, label):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(3.6, 3.0))
    frequency = reading["frequency"]
    codes = list(bands.CODES)
    for tune, style in ((30, "v-"), (60, "o-"), (90, "^-")):
        axis.plot(codes, [frequency[(code, tune)] / 1e3 for code in codes], style, markersize=3,
                  label=f"VTUNE {tune / 100:.1f} V")
    axis.axhline(2.4, color="grey", linewidth=0.8)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    words = f"range bench at {reading['corner']}, {reading['level']}; {label}"
    axis.set_title(f"Band map, {reading['corner']}, {label}\nrange bench, {reading['level']}", fontsize=7)
    figure.tight_layout()
    save(figure, output, "bands", run, words)


def draw_tuning(panels, output, run, label):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(panels), figsize=(3.3 * len(panels), 3.6), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, panel in zip(axes[0], panels):
        for code in bands.CODES:
            colour = colours(code / 15)
            axis.plot(panel["tunes"], [value / 1e3 for value in panel["model"][code]], "-", color=colour, linewidth=0.9)
            axis.plot([0.3, 0.6, 0.9], [panel["frequency"][(code, tune)] / 1e3 for tune in bands.TUNES], "o",
                      color=colour, markersize=2.5)
            axis.annotate(str(code), (0.905, panel["model"][code][-1] / 1e3), fontsize=5, va="center")
        axis.axhline(2.4, color="grey", linewidth=0.8)
        axis.set_xlim(0.27, 0.95)
        axis.set_xlabel("VTUNE (V)")
        axis.set_title(f"{panel['corner']}, model within {panel['error_pct']:.2f}% of the whole IP at 0.6 V", fontsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz), codes 0 (top) to 15", fontsize=8)
    axes[0][0].plot([], [], "ko", markersize=2.5, label="range bench, transistor level")
    axes[0][0].plot([], [], "k-", linewidth=0.9, label="model")
    axes[0][0].legend(fontsize=6, loc="lower right")
    corners = ", ".join(panel["corner"] for panel in panels)
    words = (f"frequency against VTUNE at {corners}; points from the range bench ({panels[0]['level']}), lines from "
             f"the model with the agreement bench's parameters (block runs, {panels[0]['model_level']}); {label}")
    figure.suptitle(f"Points: range bench, {panels[0]['level']}. Lines: model from the agreement bench's block runs. "
                    f"{label}", fontsize=7)
    figure.tight_layout()
    save(figure, output, "tuning", run, words)


def draw_startup(panels, output, run, label):
    plt = pyplot()
    figure, axes = plt.subplots(2, len(panels), figsize=(3.6 * len(panels), 4.2), sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": [2, 1]})
    for column, panel in enumerate(panels):
        envelope_axis, div8_axis = axes[0][column], axes[1][column]
        for index, trace in enumerate(panel["traces"]):
            times = [sample[0] for sample in trace["samples"]]
            name = f"code {trace['code']}, {trace['vtune']:g} V"
            line, = envelope_axis.plot(times, [sample[1] for sample in trace["samples"]], linewidth=0.9,
                                       label=f"{name}: {trace['t_start_ns']:.1f} / {trace['t_div_ns']:.1f} ns")
            div8_axis.step(times, [sample[2] + 1.5 * index for sample in trace["samples"]], where="mid",
                           linewidth=0.8, color=line.get_color())
            div8_axis.plot(trace["t_div_ns"], 0.6 + 1.5 * index, "|", color=line.get_color(), markersize=8)
        envelope_axis.axhline(0.3, color="grey", linewidth=0.8)
        envelope_axis.set_ylabel("peak |TANKP - TANKN| (V)")
        envelope_axis.set_title(f"Start-up, {panel['corner']}, {panel['level']}", fontsize=8)
        envelope_axis.legend(fontsize=6, title="to 300 mV / to DIV8", title_fontsize=6)
        envelope_axis.grid(alpha=0.3)
        div8_axis.set_ylabel("DIV8 peak (V),\nruns 1.5 V apart", fontsize=7)
        div8_axis.set_yticks([])
        div8_axis.set_xlabel("time from EN (ns)")
        div8_axis.grid(alpha=0.3)
    corners = ", ".join(panel["corner"] for panel in panels)
    words = (f"start-up from EN at {corners}, startup bench ({panels[0]['level']}), peak over each "
             f"{SAMPLE_NS} ns; {label}")
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    save(figure, output, "startup", run, words)


def draw_noise(reading, output, run, label):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.2, 3.0))
    axis.semilogx(reading["offsets"], reading["dbc"], "o-", markersize=3, label="model, Leeson estimate from .noise")
    axis.plot([1e6], [reading["limit"]], "rv", markersize=6, label=f"limit {reading['limit']:g} dBc/Hz at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    words = (f"phase noise against offset at {reading['corner']}, model bench, Leeson estimate from .noise, "
             f"parameters from block runs ({reading['level']}); {label}")
    axis.set_title(f"Phase noise, {reading['corner']}, model; {label}\nblock runs: {reading['level']}", fontsize=7)
    figure.tight_layout()
    save(figure, output, "noise", run, words)


def draw_drift(reading, output, run, label):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.2, 3.8))
    temperatures = [temperature for _, temperature in TEMPERATURES]
    for code in reading["codes"]:
        for tune, style in ((30, "v-"), (90, "^-")):
            values = [reading["frequency"][f"f_c{code}_v{tune}_{name}c_mhz"] for name, _ in TEMPERATURES]
            axis.plot(temperatures, values, style, markersize=3, label=f"code {code}, {tune / 100:.1f} V, transistors")
    axis.plot(temperatures, reading["model"], "ks--", markersize=3,
              label=f"code {reading['model_code']}, 0.6 V, model")
    axis.axhline(model.TARGET_HZ / 1e6, color="grey", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (MHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    words = (f"frequency against temperature with the band chosen at 27 C frozen, {reading['corner']}; drift bench "
             f"({reading['level']}) and model bench (block runs, {reading['model_level']}); {label}")
    axis.set_title(f"Band chosen at 27 C frozen, {reading['corner']}; {label}\ndrift bench: {reading['level']}",
                   fontsize=7)
    figure.tight_layout()
    save(figure, output, "drift", run, words)


CURVES = {
    "bands": ("band_map.png", read_bands, draw_bands),
    "tuning": ("tuning.png", read_tuning, draw_tuning),
    "startup": ("startup.png", read_startup, draw_startup),
    "noise": ("phase_noise.png", read_noise, draw_noise),
    "drift": ("drift.png", read_drift, draw_drift),
}
CORNERS = {"tuning": ("tt",) + EXTREMES, "startup": ("tt", "ss_hot")}
SEVERAL = ("tuning", "startup")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/curves.py", description=__doc__.splitlines()[0])
    parser.add_argument("curve", choices=sorted(CURVES))
    parser.add_argument("run", type=Path, help="folder of a signoff run or sim, holding spec/values.csv")
    parser.add_argument("--output", type=Path, help="PNG to write, doc/NAME.png by default")
    parser.add_argument("--label", help="name of the run for the titles, the folder by default")
    parser.add_argument("--corners", help="corners with commas between them; one for bands, noise and drift")
    arguments = parser.parse_args(argv)
    name, read, draw = CURVES[arguments.curve]
    output = arguments.output or ROOT / "doc" / name
    corners = tuple(arguments.corners.split(",")) if arguments.corners else CORNERS.get(arguments.curve, ("tt",))
    if arguments.curve not in SEVERAL and len(corners) != 1:
        parser.error(f"{arguments.curve} draws one corner")
    label = arguments.label or f"run {arguments.run}"
    try:
        run = Run(arguments.run)
        reading = read(run, corners) if arguments.curve in SEVERAL else read(run, corners[0])
    except InputError as error:
        print(f"error: {arguments.curve}: {error}", file=sys.stderr)
        return 1
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("error: matplotlib is missing; make plots needs it", file=sys.stderr)
        return 2
    draw(reading, output, run, label)
    print(f"wrote {output} from {len(run.sources)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
