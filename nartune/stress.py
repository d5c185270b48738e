"""Terminal voltages of every MOS device of the IP, against the kit's limits.

A command bench under the sign-off command. The whole IP (benches/nartune_dut.inc) runs
from EN at the logic's reset tail code through the amplitude search, with the logic in
d_cosim, and in steady oscillation at the band code and VTUNE of each case with the tail
code that the search's rule finds at the corner. ngspice prints the flattened netlist,
from which the drain, gate and source node of every MOS device under XDUT are read, and
the recorded window of each transient gives the largest |VGS|, |VGD| and |VDS| of each
device over all runs. Magic numbers the devices of a drawn block, so those are reported
by block and local nets.
"""

import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from nartune import blocks, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "nartune.toml"
CORNER = "ff_cold"
CASES = ((0, 0.3), (0, 0.9), (15, 0.3), (15, 0.9))
DUT = "xdut."
DUT_DECK = ROOT / "benches" / "nartune_dut.inc"
GROUND = ("0", "gnd")
TOP_DEVICES = 5

STOP_NS = 100.0
RECORD_NS = 60.0
SEARCH_NS = 320.0
STEP_PS = 10.0
SETTLE_TOLERANCE = 0.01

# a flattened device line of `listing e`: "  286 : n.x1.xm1.nsg13_lv_nmos out in 0 0 x1.xm1:model w=..."
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*([nm]\S*)\s+(.*)$", re.IGNORECASE)
# ngspice warns on stderr for every long .model line of `listing`, and in the joined log the
# warning lands inside whatever line stdout was flushed in, so it is cut out before reading
LISTING_WARNING = "Warning: output of command 'listing' will be truncated\n"
KIT_MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
MODEL_LIMIT = re.compile(r"\b(VGS_MAX|VGD_MAX|VDS_MAX)\s*=\s*([0-9.eE+-]+)")


class StressError(RuntimeError):
    """A stress run that could not be made or read."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    block: str = ""
    local: str = ""
    nets: tuple = ()
    drawn: bool = False

    @property
    def label(self):
        if not self.drawn:
            return self.name
        drain, gate, source = self.nets
        return f"{self.block} {self.local} (d {drain}, g {gate}, s {source})"


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    drawn: bool


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: tuple


@dataclass(frozen=True)
class Stress:
    device: Device
    vgs: float
    vgd: float
    vds: float
    case: str = ""

    @property
    def worst(self):
        return max(self.vgs, self.vgd, self.vds)


# kit limits

def kit_limits(models_folder):
    """VGS_MAX, VGD_MAX and VDS_MAX of every MOS model card in the kit's *_parm.lib files."""
    folder = Path(models_folder)
    files = sorted(folder.glob("*_parm.lib"))
    if not files:
        raise StressError(f"{folder}: no *_parm.lib model cards")

    limits = {}
    for path in files:
        model = None
        found = {}
        for line in path.read_text(errors="replace").splitlines():
            start = re.match(r"^\s*\.model\s+(\S+)", line, re.IGNORECASE)
            if start:
                _store(limits, model, found, path)
                model, found = start.group(1).lower(), {}
                continue
            for key, value in MODEL_LIMIT.findall(line):
                found[key.upper()] = float(value)
        _store(limits, model, found, path)
    if not limits:
        raise StressError(f"{folder}: no model card gives VGS_MAX, VGD_MAX and VDS_MAX")
    return limits


def _store(limits, model, found, path):
    if model is None or not found:
        return
    missing = {"VGS_MAX", "VGD_MAX", "VDS_MAX"} - set(found)
    if missing:
        raise StressError(f"{path}: model {model} has no {', '.join(sorted(missing))}")
    limits[model] = found


# flattened netlist

def parse_listing(log, prefix=DUT):
    """MOS devices under `prefix` in the output of `listing e`, with their terminal nodes."""
    devices = []
    for line in log.replace(LISTING_WARNING, "").splitlines():
        match = LISTING_LINE.match(line)
        if not match:
            continue
        name, words = match.group(1).lower(), match.group(2).split()
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        if end < 2:
            raise StressError(f"flattened netlist line has no nodes and model: {line.strip()!r}")
        nodes, model = [word.lower() for word in words[:end - 1]], words[end - 1].split(":")[-1].lower()

        # OSDI devices of every kind are N lines, so the model tells a MOS device
        if name.startswith("n."):
            if not re.search(r"[np]mos", model):
                continue
            instance = re.sub(r"\.n[^.]*$", "", name[2:])
        else:
            instance = name[2:] if name.startswith("m.") else name[1:]
        if len(nodes) < 3:
            raise StressError(f"MOS device line has fewer than three terminals: {line.strip()!r}")
        if instance.startswith(prefix):
            devices.append(Device(instance, model, nodes[0], nodes[1], nodes[2]))
    if not devices:
        raise StressError(f"no MOS device under {prefix!r} in the flattened netlist")
    return devices


# waveforms

def read_raw(path):
    """Real vectors of an ngspice binary raw file, by lower-case name (v(...) unwrapped)."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise StressError(f"{path}: garbled variable line {line!r}")
            names.append(_vector_name(words[1]))
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header has no variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise StressError(f"{path}: complex data, a transient was expected")
    if len(names) != count:
        raise StressError(f"{path}: header lists {len(names)} variables, expected {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise StressError(f"{path}: truncated, {len(body)} bytes for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: NaN or infinite values")
    return {name: table[:, index] for index, name in enumerate(names)}


def _vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def device_stress(devices, waves):
    """Largest |VGS|, |VGD| and |VDS| of each device over the waveforms."""
    length = None
    results = []
    for device in devices:
        volts = {}
        for node in (device.drain, device.gate, device.source):
            if node in GROUND:
                continue
            if node not in waves:
                raise StressError(f"device {device.name}: no waveform for node {node}")
            wave = np.asarray(waves[node], dtype=float)
            if length is None:
                length = len(wave)
            if len(wave) != length or length == 0:
                raise StressError(f"device {device.name}: waveform of node {node} has {len(wave)} points, expected {length}")
            volts[node] = wave

        def level(node):
            return volts.get(node, 0.0)

        drain, gate, source = level(device.drain), level(device.gate), level(device.source)
        results.append(Stress(device,
                              vgs=float(np.max(np.abs(gate - source))),
                              vgd=float(np.max(np.abs(gate - drain))),
                              vds=float(np.max(np.abs(drain - source)))))
    return results


def merge(runs):
    """Per device, the largest of each voltage over several runs, keyed by case label."""
    merged = {}
    for case, stresses in runs.items():
        for stress in stresses:
            name = stress.device.name
            old = merged.get(name)
            if old is None:
                merged[name] = Stress(stress.device, stress.vgs, stress.vgd, stress.vds, case)
                continue
            case_of_worst = case if stress.worst > old.worst else old.case
            merged[name] = Stress(old.device, max(old.vgs, stress.vgs), max(old.vgd, stress.vgd),
                                  max(old.vds, stress.vds), case_of_worst)
    return [merged[name] for name in sorted(merged)]


def worst_of(stresses):
    if not stresses:
        raise StressError("no device to judge")
    return max(stresses, key=lambda stress: stress.worst)


def settled(time, difference, tolerance=SETTLE_TOLERANCE):
    """Peak differential swing in the two halves of the window, and whether they agree."""
    time = np.asarray(time)
    if len(time) < 4:
        raise StressError("recorded window too short to judge settling")
    middle = 0.5 * (time[0] + time[-1])
    first = float(np.max(np.abs(difference[time < middle])))
    second = float(np.max(np.abs(difference[time >= middle])))
    if second <= 0:
        raise StressError("no oscillation in the recorded window")
    return first, second, abs(second - first) / second <= tolerance


# cell netlists

def load_config(config, root=ROOT):
    """A sign-off configuration with its included files added in."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    library = {}
    cells = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(Path(root) / include, root)
        library.update(inner["library"])
        cells += inner["cell"]
    library.update(data.get("library", {}))
    cells += data.get("cell", [])
    return {"library": library, "cell": cells}


def cells_of(config=CONFIG, schematic=False, root=ROOT):
    """Leaf cells of the sign-off configuration, each from its extracted netlist where one is named."""
    data = load_config(config, root)
    library = data["library"]
    if "cells" not in library or "schematic" not in library:
        raise StressError(f"{config}: [library] has no cells or schematic")
    entries = {entry["name"]: entry for entry in data["cell"]}
    names = list(library["cells"]) + [name for name in entries if name not in library["cells"]]

    cells = []
    for name in names:
        entry = entries.get(name, {})
        extracted = "" if schematic else entry.get("extracted", library.get("extracted", ""))
        if extracted:
            path = Path(root) / extracted.format(cell=name)
            if not path.is_file():
                raise StressError(f"cell {name}: extracted netlist {path} not found; run make extracted, "
                                  "or pass --schematic")
            cells.append(Cell(name, path, True))
            continue
        path = Path(root) / entry.get("schematic", library["schematic"]).format(cell=name)
        if not path.is_file():
            raise StressError(f"cell {name}: schematic {path} not found")
        cells.append(Cell(name, path, False))
    return cells


def instances(text):
    """Subcircuit calls of a netlist by the subcircuit that holds them, the top level under ''."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {"": []}
    current = ""
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = ""
        elif head.startswith("x"):
            positional = []
            for word in words[1:]:
                if "=" in word:
                    break
                positional.append(word)
            if positional:
                found.setdefault(current, []).append(Instance(words[0], positional[-1].lower(), tuple(positional[:-1])))
    return found


def netlist_instances(paths, root=ROOT):
    """instances() over several files and the files they include, which are read from the project root."""
    found = {"": []}
    seen = set()
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
            name = Path(match.group(1).strip("'\""))
            pending.append(name if name.is_absolute() else Path(root) / name)
        for cell, calls in instances(text).items():
            found.setdefault(cell, []).extend(calls)
    return found


def place(devices, found, drawn, prefix=DUT):
    """Devices with the block that holds them and their nets there; `drawn` names the extracted blocks."""
    blocks = {}

    def walk(path, cell):
        blocks[path] = cell
        for call in found.get(cell, []):
            if call.cell in found:
                walk(f"{path}.{call.name.lower()}", call.cell)

    for call in found[""]:
        if call.cell in found:
            walk(call.name.lower(), call.cell)

    # a MOS device of a known block that the listing lacks would go unjudged
    expected = {f"{path}.{call.name.lower()}" for path, cell in blocks.items() if f"{path}.".startswith(prefix)
                for call in found.get(cell, []) if KIT_MOS.match(call.cell)}
    missing = sorted(expected - {device.name for device in devices})
    if missing:
        raise StressError(f"{len(missing)} MOS devices missing from the flattened netlist, first {missing[0]}")

    placed = []
    for device in devices:
        parent, _, local = device.name.rpartition(".")
        cell = blocks.get(parent)
        call = next((call for call in found.get(cell, []) if call.name.lower() == local), None)
        if call is None or len(call.nodes) < 3:
            placed.append(device)
            continue
        placed.append(replace(device, block=cell, local=call.name, nets=call.nodes[:3], drawn=cell in drawn))
    return placed


# runs

def case_deck(header, netlist, code, vtune, tail):
    """Steady oscillation at one band code, VTUNE and tail code."""
    step = STEP_PS * 1e-12
    body = f"""{blocks.front_end(code, vtune, tail).replace("nartune_front.inc", "nartune_dut.inc")}
.option method=trap reltol=1e-3 interp
.control
set filetype=binary
listing e
save all
tran {step:.4g} {STOP_NS * 1e-9:.4g} {RECORD_NS * 1e-9:.4g} {step:.4g}
write stress.raw
echo stress_done = 1
.endc
"""
    return blocks.deck_text(f"Nartune stress, code {code}, VTUNE {vtune:g} V, tail code {tail}", header, netlist, body)


def search_deck(header, netlist):
    """From EN at the reset code through the amplitude search, the logic in d_cosim.

    The PLL holds VTUNE at 0 V until hold and at 0.6 V after it, and ready never comes, so
    the run ends with both codes held after the amplitude search.
    """
    step = STEP_PS * 1e-12
    body = f""".include {ROOT}/benches/nartune_dut.inc
VEN en_src 0 pwl(0 0 2n 0 2.1n {{vdd}})
REN en_src en 100
VREF ref_src 0 pulse(0 {{vddd}} 5n 100p 100p 9.9n 20n)
RREF ref_src ref_a 100
RCLKREF ref_a clkref 100
VRST rst_src 0 pwl(0 0 10n 0 10.1n {{vddd}})
RRST rst_src rst_a 100
VSTART start_src 0 pwl(0 0 36n 0 36.1n {{vddd}} 76n {{vddd}} 76.1n 0)
RSTART start_src start_a 100
VREADY ready_a 0 0
AIN [ref_a div8 rst_a start_a ready_a amp_high] [clk_ref clk_div rst_n start ready amp_d] to_logic
.model to_logic adc_bridge(in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=1p fall_delay=1p)
ACAL [clk_ref clk_div rst_n start ready amp_d]
+ [band3_d band2_d band1_d band0_d tail4_d tail3_d tail2_d tail1_d tail0_d hold_d done_d
+ count7 count6 count5 count4 count3 count2 count1 count0] cal_logic
.model cal_logic d_cosim(simulation="{ROOT}/build/cosim/nartune_cal_cosim.so" delay=10p)
AOUT [band3_d band2_d band1_d band0_d tail4_d tail3_d tail2_d tail1_d tail0_d hold_d]
+ [band3_l band2_l band1_l band0_l tail4_l tail3_l tail2_l tail1_l tail0_l hold_l] to_pins
.model to_pins dac_bridge(out_low=0 out_high={{vddd}} t_rise=50p t_fall=50p)
RB0 band0_l band0 100
RB1 band1_l band1 100
RB2 band2_l band2 100
RB3 band3_l band3 100
RT0 tail0_l tail0 100
RT1 tail1_l tail1 100
RT2 tail2_l tail2 100
RT3 tail3_l tail3 100
RT4 tail4_l tail4 100
RH hold_l hold 100
BPLL vtune_src 0 V = {{v(hold_l) > vddd / 2 ? 0.6 : 0}}
.option method=trap reltol=1e-3 interp
.control
set filetype=binary
listing e
save all
tran {step:.4g} {SEARCH_NS * 1e-9:.4g} 0 {step:.4g}
write stress.raw
echo stress_done = 1
.endc
"""
    return blocks.deck_text("Nartune stress, from EN at the reset code through the amplitude search", header, netlist, body)


def judge(log, raw, found, drawn):
    """Devices of a run's listing and their stress over the recorded waves."""
    devices = place(parse_listing(log), found, drawn)
    waves = read_raw(raw)
    for node in ("time", "tankp", "tankn"):
        if node not in waves:
            raise StressError(f"{raw}: no vector {node}")
    return devices, device_stress(devices, waves), waves


def codes_held(waves, names, threshold):
    """The code that digital pins carry at the end of a run, least significant pin first."""
    for name in names:
        if name not in waves:
            raise StressError(f"no vector {name} in the search run")
    return sum(int(waves[name][-1] > threshold) << bit for bit, name in enumerate(names))


def run_bench(header, netlist, folder, corner):
    """The stress bench: the search run and the four cases, every MOS device judged."""
    folder = Path(folder)
    limits = kit_limits(spice.kit_folder("ihp-sg13g2") / "models")
    found = netlist_instances([DUT_DECK, Path(netlist)])
    drawn = {cell.name for cell in cells_of() if cell.drawn} if (ROOT / "build" / "merged").is_dir() else set()

    tail = blocks.tail_code(header, netlist, folder / "tail")
    decks = [spice.Deck(search_deck(header, netlist), corner=None, figures=("stress_done",), timeout=3600,
                        name="search")]
    decks += [spice.Deck(case_deck(header, netlist, code, vtune, tail), corner=None, figures=("stress_done",),
                         timeout=3600, name=f"code{code}_vtune{vtune:g}") for code, vtune in CASES]
    outcomes = spice.run_decks(decks, workers=1, folder=folder / "runs")

    runs = {}
    lines = [f"corner {corner}, tail code {tail} from the search's rule, cases {STOP_NS:g} ns recorded from "
             f"{RECORD_NS:g} ns, the search run {SEARCH_NS:g} ns from 0, output every {STEP_PS:g} ps"]
    figures = {"tail_code": tail}
    for deck, result in zip(decks, outcomes):
        raw = result.folder / "stress.raw"
        devices, stresses, waves = judge(result.log, raw, found, drawn)
        if deck.name == "search":
            supply = float(np.max(waves["vdd"])) if "vdd" in waves else 1.2
            figures["search_tail_code"] = codes_held(waves, [f"tail{bit}" for bit in range(5)], supply / 2)
            label = "from EN through the amplitude search"
        else:
            first, second, steady = settled(waves["time"], waves["tankp"] - waves["tankn"])
            if not steady:
                raise StressError(f"{deck.name}: swing not settled ({1e3 * first:.1f} then {1e3 * second:.1f} mV)")
            label = deck.name.replace("_", ", ")
            lines.append(f"{label}: peak swing {1e3 * second:.1f} mV differential, settled")
        raw.unlink()
        runs[label] = stresses
        worst = worst_of(stresses)
        figures[f"worst_{deck.name}_v"] = worst.worst
        lines.append(f"{label}:")
        lines.append(table(sorted(stresses, key=lambda stress: -stress.worst)[:TOP_DEVICES], limits, cases=False))

    merged = merge(runs)
    worst = worst_of(merged)
    over = [stress for stress in merged if stress.worst > limit_of(stress.device, limits)]
    lines.append(f"worst device {worst.device.label} ({worst.case}), {worst.worst:.3f} V against "
                 f"{limit_of(worst.device, limits):g} V")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    figures["devices"] = len(merged)
    figures["over_limit"] = len(over)
    figures["worst_v"] = worst.worst
    return figures


def table(stresses, limits, cases=True):
    """Devices from the most stressed down, with the limit of each and, if asked, the case of its worst."""
    ordered = sorted(stresses, key=lambda stress: (-stress.worst, stress.device.name))
    width = max([len("device")] + [len(stress.device.label) for stress in ordered])
    lines = [f"{'device':<{width}} {'model':<20} {'|VGS|':>6} {'|VGD|':>6} {'|VDS|':>6} {'limit':>6}"
             + ("  case" if cases else "")]
    for stress in ordered:
        limit = limit_of(stress.device, limits)
        flag = "  over" if stress.worst > limit else ""
        lines.append(f"{stress.device.label:<{width}} {stress.device.model:<20} {stress.vgs:6.3f} {stress.vgd:6.3f} "
                     f"{stress.vds:6.3f} {limit:6.2f}" + (f"  {stress.case}" if cases else "") + flag)
    return "\n".join(lines)


def limit_of(device, limits):
    if device.model not in limits:
        raise StressError(f"device {device.name}: no voltage limit for model {device.model}")
    card = limits[device.model]
    return min(card["VGS_MAX"], card["VGD_MAX"], card["VDS_MAX"])


def main():
    def measure(header, netlist, folder, corner):
        try:
            return run_bench(header, netlist, folder / "stress", corner)
        except StressError as error:
            raise spice.SpiceError(str(error)) from None

    return spice.command_bench(measure)


if __name__ == "__main__":
    sys.exit(main())
