"""Running ngspice decks at the project's corners, for sizing and the model."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
LIMITS = PROJECT_ROOT / "signoff" / "nartune.limits.toml"
KITS = ("ihp-sg13g2",)
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]():#-]*)\s*=\s*(\S+)\s*$")

# ngspice often exits 0 after these, so the log is searched for them
ERROR_LINES = re.compile(
    r"^\s*(error\b|fatal\b)"
    r"|simulation interrupted"
    r"|simulation\(s\) aborted"
    r"|timestep too small"
    r"|\bmeas\b.*\bfailed"
    r"|is not available"
    r"|no such vector"
    r"|unknown subckt",
    re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed, timed out or did not print a figure."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Deck:
    """One ngspice job: the deck text and what it needs around it."""
    text: str
    corner: str | None = "tt"
    kit: str | None = "ihp-sg13g2"
    figures: tuple = ()
    files: dict = field(default_factory=dict)
    timeout: float = 300.0
    name: str = "run"


@dataclass
class Result:
    figures: dict
    log: str
    folder: Path


def load_corners(limits=LIMITS):
    """Corners of the locked limits file, by name."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)

    corners = {}
    for entry in data.get("corner", []):
        corners[entry["name"]] = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
            hbt=entry.get("hbt", "typ"),
            params=dict(entry.get("params", {})),
        )
    if not corners:
        raise ValueError(f"{limits}: no [[corner]] entries")
    return corners


def kit_folder(kit):
    """The ngspice folder of a kit on this machine."""
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}, known: {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise ValueError(f"kit {kit!r} not found at {folder}")
    return folder


def corner_header(corner, kit="ihp-sg13g2", limits=LIMITS):
    """Library, temperature and supply lines for a named corner."""
    corners = load_corners(limits)
    if corner not in corners:
        raise ValueError(f"unknown corner {corner!r}, known: {', '.join(corners)}")
    entry = corners[corner]
    models = kit_folder(kit) / "models"

    # diodes follow the MOS process, the kit has no passive corner for them
    sections = [
        ("cornerMOSlv.lib", f"mos_{entry.process}"),
        ("cornerMOShv.lib", f"mos_{entry.process}"),
        ("cornerRES.lib", f"res_{entry.res}"),
        ("cornerCAP.lib", f"cap_{entry.cap}"),
        ("cornerHBT.lib", f"hbt_{entry.hbt}"),
        ("cornerDIO.lib", f"dio_{entry.process}"),
    ]

    lines = [f"* corner {entry.name}: {entry.process}, {entry.vdd:g} V, {entry.temp:g} C"]
    for library, section in sections:
        path = models / library
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE):
            raise ValueError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    lines.append(f".temp {entry.temp:g}")
    lines.append(f".param vdd={entry.vdd:g}")
    for name, value in entry.params.items():
        lines.append(f".param {name}={value:g}")
    return "\n".join(lines) + "\n"


def spiceinit(kit, sourcepath=PROJECT_ROOT):
    """Text of the .spiceinit for a run folder."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if kit is not None:
        osdi = kit_folder(kit) / "osdi"
        lines += [f"osdi {osdi / model}" for model in OSDI_MODELS]
    lines.append(f"setcs sourcepath = ( $sourcepath '{sourcepath}' )")
    return "\n".join(lines) + "\n"


def parse_figures(log):
    """Every `name = number` line of a log, by name. Later lines win."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_deck(deck, folder=None):
    """Run one Deck in a fresh folder and return its Result, or raise SpiceError.

    The deck's first line stays its title. At a corner, the corner header is placed
    right after it. `folder` is made if needed and must be empty.
    """
    if deck.kit is None and deck.corner is not None:
        raise ValueError("a corner needs a kit")
    header = corner_header(deck.corner, deck.kit) if deck.corner is not None else ""
    init = spiceinit(deck.kit)

    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")

    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix=f"nartune-{deck.name}-"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise ValueError(f"run folder {folder} is not empty")

    title, _, body = deck.text.partition("\n")
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    for name, text in deck.files.items():
        (folder / name).write_text(text)

    log = _run_ngspice(folder, deck.timeout)
    (folder / "run.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR_LINES.search(line)]
    if errors:
        raise SpiceError(f"{folder}/run.sp: ngspice reported: " + " | ".join(errors[:5]))

    figures = parse_figures(log)
    missing = [name for name in deck.figures if name not in figures]
    if missing:
        raise SpiceError(f"{folder}/run.sp: no figure {', '.join(missing)} in the log")
    broken = [name for name in deck.figures if not math.isfinite(figures[name])]
    if broken:
        raise SpiceError(f"{folder}/run.sp: figure {', '.join(broken)} is not finite")

    return Result(figures=figures, log=log, folder=folder)


def _run_ngspice(folder, timeout):
    # own process group, so a time-out ends ngspice and nothing else
    process = subprocess.Popen(
        ["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT, text=True, start_new_session=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"})
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        (folder / "run.log").write_text(output)
        raise SpiceError(f"{folder}/run.sp: ngspice timed out after {timeout:g} s") from None

    if process.returncode != 0:
        (folder / "run.log").write_text(output)
        raise SpiceError(f"{folder}/run.sp: ngspice exited with {process.returncode}: "
                         + " | ".join(output.strip().splitlines()[-3:]))
    return output


def run_decks(decks, workers=2, folder=None, errors="raise"):
    """Run several Decks at once, one ngspice thread each, and return results in order.

    With errors="return" a failed run gives its SpiceError in place of a Result, so
    the other runs are kept. With errors="raise" every run still finishes first.
    """
    if errors not in ("raise", "return"):
        raise ValueError(f"errors must be 'raise' or 'return', not {errors!r}")
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")

    base = Path(folder) if folder is not None else Path(tempfile.mkdtemp(prefix="nartune-batch-"))

    def run_one(index):
        try:
            return run_deck(decks[index], base / f"{index:04d}_{decks[index].name}")
        except (SpiceError, ValueError) as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_one, range(len(decks))))

    if errors == "raise":
        failures = [outcome for outcome in outcomes if isinstance(outcome, Exception)]
        if failures:
            raise SpiceError(f"{len(failures)} of {len(decks)} runs failed, first: {failures[0]}")
    return outcomes


def with_temperature(header, temperature):
    """The sign-off header with its .temp line set to another temperature."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.M)
    if len(pattern.findall(header)) != 1:
        raise ValueError("the corner header must hold exactly one .temp line")
    return pattern.sub(f".temp {temperature:g}", header)


def command_bench(measure):
    """Run a command bench under the sign-off command and print its figures.

    `measure(header, netlist, folder, corner)` returns the figures by name. Exit status 2
    outside the sign-off command, 1 on a failed run or a figure that is not finite.
    """
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this under the sign-off command", file=sys.stderr)
        return 2
    try:
        figures = measure(header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "corner"))
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        print(f"error: figure {', '.join(broken)} is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
