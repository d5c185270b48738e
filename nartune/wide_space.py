"""Space beside wide TopMetal2 lines (the kit's recommended rule TM2.bR), notches included.

The kit's rule: where at least one TopMetal2 line is wider than TM2_bR_w and the two run side by
side for more than TM2_bR_cr, they stand at least TM2_bR apart. The values are read from the
kit's DRC rule file. A gap counts whether it lies between two shapes or is a notch inside one
merged shape, such as the gap between two stripes joined at one end. The kit's KLayout deck,
which the sign-off runs, reported no such gap when tried on two 21 um lines 3 um apart over
120 um, whether apart or joined at one end, so this check stands in for the rule.
"""

import argparse
import json
import os
import sys
from pathlib import Path

TOPMETAL2 = (134, 0)
RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


class RuleError(Exception):
    """The rule file, the layout or its cell can't be read."""


def kit_rule(pdk_root=None):
    """(space, width, run) in um of TM2.bR, from the kit under pdk_root (default $PDK_ROOT)."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule file can't be found")
    path = Path(root) / RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return float(rules["TM2_bR"]), float(rules["TM2_bR_w"]), float(rules["TM2_bR_cr"])
    except FileNotFoundError:
        raise RuleError(f"no kit rule file at {path}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"{path} holds no readable TM2_bR, TM2_bR_w and TM2_bR_cr ({error})") from None


def violations(region, dbu, space, width, run):
    """(x, y, gap) in um of each gap under space, over a run longer than run, beside a line wider
    than width, in a merged klayout.db.Region given in database units of dbu um."""
    import klayout.db as kdb

    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half) & region
    wide_edges = wide.edges()
    pairs = region.space_check(round(space / dbu), False, kdb.Metrics.Euclidian, None,
                               round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not (kdb.Edges(edge) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            found.append((round(centre.x * dbu, 4), round(centre.y * dbu, 4), round(pair.distance() * dbu, 4)))
    return sorted(found)


def check_layout(path, cell, rule):
    """Violations of rule = (space, width, run) on TopMetal2 in cell of the GDS at path."""
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read as a layout: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{path} has no cell '{cell}'")
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2)))
    region.merge()
    return violations(region, layout.dbu, *rule)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layouts", nargs="+", type=Path, help="CELL.gds, whose top cell is CELL")
    options = parser.parse_args(argv)
    try:
        rule = kit_rule()
        results = [(path, check_layout(path, path.stem, rule)) for path in options.layouts]
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    space, width, run = rule
    failed = False
    for path, found in results:
        print(f"{path.stem}: {len(found)} gaps under {space} um beside TopMetal2 wider than {width} um "
              f"over more than {run} um")
        for x, y, gap in found:
            print(f"  {gap} um at ({x}, {y})")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
