"""gm/ID tables of the thin-oxide devices, made from the kit's models."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from nartune import spice
from nartune.measure import read_wrdata

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0)
OUTPUT = spice.PROJECT_ROOT / "build" / "gmid"
QUANTITIES = ("ids", "gm", "gds", "cgg")
COLUMNS = ("length_um", "vgs", "ids", "gm", "gds", "cgg", "gm_id", "id_per_um", "ft")


def sweep_deck(device, lengths=LENGTHS, vds=0.6, width=5.0, fingers=2, step=0.01):
    """A DC sweep of VGS from 0 to 1.2 V at each length, one device per length."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, known: {', '.join(DEVICES)}")

    # The PMOS is run with its source at ground and negative gate and drain, so the
    # swept source VGS rises and the table reads the same for both devices.
    sign = 1 if device == "sg13_lv_nmos" else -1
    lines = [f"gm/ID sweep of {device}", f"VD d 0 {sign * vds:g}", "VG sweep 0 0",
             f"EG g 0 sweep 0 {sign}"]
    for index, length in enumerate(lengths, start=1):
        lines.append(f"XM{index} d g 0 0 {device} w={width:g}u l={length:g}u ng={fingers}")

    vectors = [f"@n.xm{index}.n{device}[{quantity}]"
               for index in range(1, len(lengths) + 1) for quantity in QUANTITIES]
    lines += [".control", "save " + " ".join(vectors), f"dc VG 0 1.2 {step:g}",
              "wrdata sweep.txt " + " ".join(vectors), "echo sweep_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def make_table(device, corner="tt", lengths=LENGTHS, vds=0.6, width=5.0, fingers=2, folder=None):
    """Run the sweep at a corner and return the table as a dict of column arrays."""
    deck = spice.Deck(text=sweep_deck(device, lengths, vds, width, fingers), corner=corner,
                      figures=("sweep_done",), name=f"gmid_{device}_{corner}", timeout=120)
    result = spice.run_deck(deck, folder)
    vgs, values = read_wrdata(result.folder / "sweep.txt")
    if len(values) != len(lengths) * len(QUANTITIES):
        raise ValueError(f"{result.folder}/sweep.txt: {len(values)} vectors, "
                         f"expected {len(lengths) * len(QUANTITIES)}")

    columns = {name: [] for name in COLUMNS}
    for index, length in enumerate(lengths):
        ids, gm, gds, cgg = (np.abs(values[index * len(QUANTITIES) + offset])
                             for offset in range(len(QUANTITIES)))
        if np.any(ids <= 0):
            raise ValueError(f"{device} at l={length:g}u: drain current is zero in the sweep")

        columns["length_um"] += [length] * vgs.size
        columns["vgs"] += list(vgs)
        columns["ids"] += list(ids)
        columns["gm"] += list(gm)
        columns["gds"] += list(gds)
        columns["cgg"] += list(cgg)
        columns["gm_id"] += list(gm / ids)
        columns["id_per_um"] += list(ids / width)
        columns["ft"] += list(gm / (2 * math.pi * cgg))

    return {name: np.array(column) for name, column in columns.items()}


def write_table(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"gm/ID table {path} not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row is not numeric") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: empty table or NaN entries")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def width_for(table, length, current, gm_id):
    """Width in um that carries `current` (A) at the given gm/ID (1/V) and length (um).

    Only the part of the sweep above the gm/ID peak is used, where gm/ID falls as VGS
    rises, so each gm/ID has one current density.
    """
    rows = np.isclose(table["length_um"], length, rtol=1e-6)
    if not np.any(rows):
        lengths = ", ".join(f"{value:g}" for value in np.unique(table["length_um"]))
        raise ValueError(f"no rows at l={length:g}u, the table has {lengths}")

    ratio = table["gm_id"][rows]
    density = table["id_per_um"][rows]
    peak = int(np.argmax(ratio))
    ratio, density = ratio[peak:], density[peak:]
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"gm/ID {gm_id:g} is outside {ratio.min():.3g} to {ratio.max():.3g} at l={length:g}u")

    # gm/ID falls along the sweep, np.interp wants it rising
    density_at = np.interp(gm_id, ratio[::-1], density[::-1])
    return current / density_at


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nartune.gmid",
                                     description="Write gm/ID tables to build/gmid/.")
    parser.add_argument("--corner", action="append", help="corner name (repeatable, default tt)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    for corner in arguments.corner or ["tt"]:
        for device in DEVICES:
            path = arguments.output / f"{device}_{corner}.csv"
            write_table(make_table(device, corner), path)
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
