#!/usr/bin/env python3
"""Drawn blocks of Nartune: kit PCells placed with gdstk and joined with straight metal."""

import argparse
import math
import os
import sys
import tempfile

import gdstk

# bank sizes, as in cells/bank.spice
UNIT_CAP = 9.8           # XC1, XC2 of bank_unit
SWITCH_W = 46            # XM1 of bank_unit
SWITCH_FINGERS = 23
SMALL_W = 1              # XM2, XM3 of bank_unit, XI0 to XJ3 of bank
PLATE_RES_L = 37         # XR1, XR2 of bank_unit (rhigh)
RES_W = 0.5
DIVIDER_L = 115          # XR1, XR2 of bank (rppd)
DECOUPLING_CAP = 20      # XC1 of bank
FIXED_CAP = 25.5         # XCF of bank
LENGTH = 0.13

# core sizes, as in cells/core.spice; two-micron fingers throughout
PAIR_FINGERS = 80        # XM1, XM2, each
ENABLE_FINGERS = 80      # XM3
REFERENCE_FINGERS = 4    # XM4
MIRROR_FINGERS = 228     # XM5
MIRROR_L = 0.5
MIRROR_ROWS = 4
COPY_NMOS_W = 2          # XM6
COPY_NMOS_FINGERS = 1
COPY_NMOS_L = 0.5
COPY_PMOS_W = 32         # XM7, XM8, each
COPY_PMOS_FINGERS = 16
COPY_PMOS_L = 1.0

# bank floorplan: 5 x 3 units in a ring of dummies
UNIT_WIDTH = 40.0
UNIT_HEIGHT = 17.2
ROWS, COLUMNS = 5, 3
BITS = [[3, 2, 3],
        [3, 1, 3],
        [2, 0, 2],
        [3, 1, 3],
        [3, 2, 3]]

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut layer above each metal: size, space, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """An array of cuts centred in the box; the box must hold at least one."""
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    left = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
    bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            box(cell, layer, x, y, x + size, y + size)


def via(cell, lower, x0, y0, x1, y1):
    """Cuts from one metal to the next, inside the overlap of both."""
    layer, size, space, below, above = CUTS[lower]
    margin = max(below, above)
    cuts(cell, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def stack(cell, lower, upper, x0, y0, x1, y1):
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(cell, metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        via(cell, metal, x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    number = LAYERS[metal][0]
    cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1), layer=number, datatype=2))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


class Kit:
    """The kit's PCells, each made alone in KLayout and read back as a plain cell."""

    def __init__(self, library):
        if not os.path.isdir(KLAYOUT):
            raise SystemExit(f"the kit's KLayout folder {KLAYOUT} is missing; set PDK_ROOT")
        sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        self.db = klayout.db
        self.library = library
        self.cells = {}

    def __call__(self, name, **params):
        key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        if key in self.cells:
            return self.cells[key]
        layout = self.db.Layout()
        layout.dbu = 0.001
        declaration = self.db.Library.library_by_name("SG13_dev").layout().pcell_declaration(name)
        values = {p.name: params.get(p.name, p.default) for p in declaration.get_parameters()}
        unknown = set(params) - set(values)
        if unknown:
            raise ValueError(f"{name} has no parameter {sorted(unknown)}")
        variant = layout.create_cell(name, "SG13_dev", values)
        top = layout.create_cell(key)
        top.insert(self.db.CellInstArray(variant.cell_index(), self.db.Trans()))
        top.flatten(True)
        options = self.db.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(top.cell_index())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcell.gds")
            layout.write(path, options)
            cell = next(c for c in gdstk.read_gds(path).cells if c.name == key)
        self.library.add(cell)
        self.cells[key] = cell
        return cell


def um(value):
    return f"{value:g}u"


# bank

def bank_unit(library, kit):
    """One switched unit: capacitors left and right, switch and bias between, resistors and tracks below."""
    cell = library.new_cell("bank_unit")
    capacitor = kit("cmim", w=um(UNIT_CAP), l=um(UNIT_CAP))
    cell.add(gdstk.Reference(capacitor, (1.0, 6.2)), gdstk.Reference(capacitor, (29.2, 6.2)))

    # top plates to TopMetal2, joined into stripes by the array
    for left in (2.55, 30.75):
        box(cell, "TopMetal2", left, 6.69, left + 6.7, 15.51)
        via(cell, "TopMetal1", left, 6.69, left + 6.7, 15.51)

    # plate resistors, XR1 left to right and XR2 mirrored, BIAS between their rows
    resistor = kit("rhigh", w=um(RES_W), l=um(PLATE_RES_L))
    cell.add(gdstk.Reference(resistor, (38.01, 0.5), rotation=math.pi / 2),
             gdstk.Reference(resistor, (38.99, 2.1), rotation=math.pi / 2))
    box(cell, "Metal1", 1.58, 1.24, 38.42, 1.46)
    box(cell, "Metal1", 38.16, 0.52, 38.42, 1.46)
    box(cell, "Metal1", 1.58, 1.24, 1.84, 2.58)

    # resistor ends up to the bottom plates
    for x, y, stack_left in ((0.73, 0.75, 0.45), (39.27, 2.35, 38.75)):
        via(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        box(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, 6.2)
        stack(cell, "Metal2", "Metal5", stack_left, 5.8, stack_left + 0.8, 6.6)

    # Differential switch, gate bar below. PLATEP strips run up to their bus in Metal1 and
    # PLATEN strips drop to theirs in Metal2 from the foot of the channel only. Metal2 laid
    # over every strip put 14 fF between the plates, which cost 4 fF of step.
    switch = kit("nmos", w=um(SWITCH_W), l=um(LENGTH), ng=str(SWITCH_FINGERS))
    origin = 13.985
    cell.add(gdstk.Reference(switch, (origin, 9.4)))
    box(cell, "GatPoly", origin + 0.24, 8.82, origin + 12.03 - 0.24, 9.22)
    for finger in range(SWITCH_FINGERS):
        x = origin + 0.405 + 0.51 * finger
        box(cell, "Cont", x - 0.08, 8.94, x + 0.08, 9.10)
    box(cell, "Metal1", 13.3, 8.89, 26.7, 9.15)
    for strip in range(SWITCH_FINGERS + 1):
        x = origin + 0.15 + 0.51 * strip
        if strip % 2:
            box(cell, "Metal1", x - 0.08, 11.3, x + 0.08, 11.9)
        else:
            box(cell, "Metal1", x - 0.125, 9.4, x + 0.125, 10.15)
            cuts(cell, "Via1", x - 0.095, 9.45, x + 0.095, 10.1, 0.19, 0.22)
            box(cell, "Metal2", x - 0.125, 7.9, x + 0.125, 10.15)
    right = origin + 0.15 + 0.51 * SWITCH_FINGERS + 0.08
    for metal in ("Metal1", "Metal2"):
        box(cell, metal, 10.45, 11.8, right, 12.4)
    via(cell, "Metal1", 11.4, 11.8, right, 12.4)
    box(cell, "Metal2", origin + 0.025, 7.9, 29.55, 8.5)
    stack(cell, "Metal2", "Metal5", 10.45, 6.3, 11.25, 12.4)
    stack(cell, "Metal2", "Metal5", 28.75, 6.3, 29.55, 8.5)

    # pull-downs XM2, XM3 and the substrate tie
    nmos = kit("nmos", w=um(SMALL_W), l=um(LENGTH), ng="1")
    for x in (12.2, 26.99):
        cell.add(gdstk.Reference(nmos, (x, 6.0)))
        gate_pad(cell, x, 6.0)
    cell.add(gdstk.Reference(kit("ptap1", w="1u", l="1u"), (20.0, 6.0)))

    # SW: gate line under the row, up both sides to the switch's gate bar
    box(cell, "Metal1", 12.455, 5.45, 27.545, 5.75)
    box(cell, "Metal1", 13.3, 5.45, 13.56, 9.15)
    box(cell, "Metal1", 26.44, 5.45, 26.7, 9.15)

    # drains of the pull-downs to the plate stacks
    for x, stub in ((12.35, (10.45, 12.495)), (27.65, (27.505, 29.55))):
        box(cell, "Metal1", x - 0.125, 6.305, x + 0.125, 6.695)
        via(cell, "Metal1", x - 0.145, 6.355, x + 0.145, 6.645)
        box(cell, "Metal2", stub[0], 6.3, stub[1], 6.7)

    # VSS risers; SW and BIAS get theirs from the array, which knows the bit
    for x, pad in ((12.86, True), (20.5, False), (27.14, True)):
        riser(cell, x, sum(TRACKS["VSS"]) / 2, 6.5, pad)
    return cell


def gate_pad(cell, x, y):
    """Poly pad and contact under a one-finger device at (x, y)."""
    box(cell, "GatPoly", x + 0.255, y - 0.55, x + 0.555, y - 0.25)
    box(cell, "GatPoly", x + 0.34, y - 0.3, x + 0.47, y - 0.18)
    box(cell, "Cont", x + 0.325, y - 0.48, x + 0.485, y - 0.32)


def riser(cell, x, bottom, top, pad):
    """Metal2 from a Metal3 track to a Metal1 terminal, above or below it."""
    box(cell, "Metal2", x - 0.145, min(bottom, top) - 0.145, x + 0.145, max(bottom, top) + 0.145)
    via(cell, "Metal2", x - 0.145, bottom - 0.145, x + 0.145, bottom + 0.145)
    via(cell, "Metal1", x - 0.145, top - 0.145, x + 0.145, top + 0.145)
    if pad:
        box(cell, "Metal1", x - 0.125, top - 0.195, x + 0.125, top + 0.195)


def bank_dummy(library, kit):
    """Capacitors alone, each top plate tied to its bottom plate and both to VSS."""
    cell = library.new_cell("bank_dummy")
    capacitor = kit("cmim", w=um(UNIT_CAP), l=um(UNIT_CAP))
    cell.add(gdstk.Reference(capacitor, (1.0, 6.2)), gdstk.Reference(capacitor, (29.2, 6.2)))
    for mirrored in (False, True):
        def span(low, high):
            return (UNIT_WIDTH - high, UNIT_WIDTH - low) if mirrored else (low, high)

        # top plate out past the capacitor and down to the bottom plate
        left, right = span(9.5, 13.0)
        box(cell, "TopMetal1", left, 9.5, right, 12.5)
        left, right = span(11.3, 13.0)
        box(cell, "Metal5", left, 9.5, right, 12.5)
        left, right = span(12.0, 12.42)
        cuts(cell, "TopVia1", left, 10.37, right, 11.63, 0.42, 0.42)

        # bottom plate to the VSS track
        left, right = span(5.55, 6.25)
        box(cell, "Metal4", left, 0.35, right, 6.4)
        via(cell, "Metal3", left, 0.3, right, 0.9)
        via(cell, "Metal4", left, 5.8, right, 6.4)
    return cell


# Metal3 tracks at the foot of each row
SIGNALS = ["B0", "B1", "B2", "B3", "BIAS0", "BIAS1", "BIAS2", "BIAS3", "VDD", "VMID"]
TRACKS = {"VSS": (0.3, 0.9)} | {name: (1.15 + 0.5 * k, 1.4 + 0.5 * k) for k, name in enumerate(SIGNALS)}
# Metal2 buses on the west side
BUSES = {name: (-1.4 - k, -0.8 - k) for k, name in enumerate(
    ["B3", "B2", "B1", "B0", "BIAS3", "BIAS2", "BIAS1", "BIAS0", "VMID"])} | {"VDD": (-10.8, -9.8), "VSS": (-12.2, -11.2)}


def tracks(cell, y, names, east, reach):
    """Metal3 tracks of one row, each dropped to its west bus."""
    for name in names:
        low, high = TRACKS[name]
        box(cell, "Metal3", BUSES["VSS"][0] - 0.1, y + low, east, y + high)
        left, right = BUSES[name]
        cuts(cell, "Via2", left + 0.05, y + low + 0.03, right - 0.05, y + high - 0.03, 0.19, 0.29)
        reach[name] += [y + low, y + high]


def bank(library, kit):
    top = library.new_cell("bank")
    unit, dummy = bank_unit(library, kit), bank_dummy(library, kit)
    east = (COLUMNS + 2) * UNIT_WIDTH
    reach = {name: [] for name in BUSES}

    # units in a ring of dummies, bit groups centred on the middle unit
    for row in range(ROWS + 2):
        y = row * UNIT_HEIGHT
        for column in range(COLUMNS + 2):
            x = column * UNIT_WIDTH
            active = 0 < row <= ROWS and 0 < column <= COLUMNS
            top.add(gdstk.Reference(unit if active else dummy, (x, y)))
            if active:
                bit = BITS[row - 1][column - 1]
                riser(top, x + 14.3, y + sum(TRACKS[f"B{bit}"]) / 2, y + 5.6, False)
                riser(top, x + 16.2, y + sum(TRACKS[f"BIAS{bit}"]) / 2, y + 1.35, False)
        names = ["VSS"] + SIGNALS[:8] if 0 < row <= ROWS else ["VSS"]
        tracks(top, y, names, east, reach)

    # plate-bias inverters, one a bit, in a row of their own above the array
    y = (ROWS + 2) * UNIT_HEIGHT
    tracks(top, y, ["VSS"] + SIGNALS, 34.0, reach)
    nmos = kit("nmos", w=um(SMALL_W), l=um(LENGTH), ng="1")
    pmos = kit("pmos", w=um(SMALL_W), l=um(LENGTH), ng="1")
    device_y = y + 7.0
    for bit in range(4):
        x = 2.0 + 8.0 * bit
        top.add(gdstk.Reference(nmos, (x, device_y)), gdstk.Reference(pmos, (x + 1.6, device_y)),
                gdstk.Reference(kit("ntap1", w="1u", l="1u"), (x + 3.0, device_y)),
                gdstk.Reference(kit("ptap1", w="1u", l="1u"), (x + 5.0, device_y)))
        box(top, "NWell", x + 1.29, device_y - 0.31, x + 4.24, device_y + 1.31)
        for device_x in (x, x + 1.6):
            gate_pad(top, device_x, device_y)
        box(top, "Metal1", x + 0.255, device_y - 0.55, x + 2.155, device_y - 0.25)
        box(top, "Metal1", x + 0.58, device_y + 0.3, x + 1.83, device_y + 0.6)
        for riser_x, name, riser_top, pad in ((x + 0.15, "VSS", 0.5, True), (x + 0.85, f"B{bit}", -0.4, False),
                                               (x + 1.45, f"BIAS{bit}", 0.45, False), (x + 2.26, "VMID", 0.5, True),
                                               (x + 3.5, "VDD", 0.5, False), (x + 5.5, "VSS", 0.5, False)):
            riser(top, riser_x, y + sum(TRACKS[name]) / 2, device_y + riser_top, pad)

    # tank stripes on TopMetal2, TANKN bus below TANKP bus on TopMetal1
    first, last = UNIT_HEIGHT + 6.69, (ROWS + 2) * UNIT_HEIGHT
    tank_n, tank_p = (last + 1.1, last + 6.1), (last + 8.1, last + 13.1)
    fixed_base = tank_p[1] + 2.0
    north = fixed_base + FIXED_CAP + 0.6
    p_stripes = [c * UNIT_WIDTH + 2.55 for c in range(1, COLUMNS + 1)]
    n_stripes = [c * UNIT_WIDTH + 30.75 for c in range(1, COLUMNS + 1)]
    box(top, "TopMetal1", n_stripes[0], tank_n[0], n_stripes[-1] + 6.7, tank_n[1])
    box(top, "TopMetal1", p_stripes[0], tank_p[0], p_stripes[-1] + 6.7, tank_p[1])
    middle = COLUMNS // 2
    for index, left in enumerate(p_stripes):
        box(top, "TopMetal2", left, first, left + 6.7, north if index == middle else tank_p[1])
        via(top, "TopMetal1", left, tank_p[0], left + 6.7, tank_p[1])
    for index, left in enumerate(n_stripes):
        box(top, "TopMetal2", left, first, left + 6.7, north if index == middle else tank_n[1])
        via(top, "TopMetal1", left, tank_n[0], left + 6.7, tank_n[1])
    label(top, "TopMetal2", "TANKP", p_stripes[middle] + 3.35, north - 0.5)
    label(top, "TopMetal2", "TANKN", n_stripes[middle] + 3.35, north - 0.5)

    # fixed capacitor between the leads: top plate down to the TANKP bus, bottom plate over to TANKN
    centre = east / 2
    fixed = kit("cmim", w=um(FIXED_CAP), l=um(FIXED_CAP))
    top.add(gdstk.Reference(fixed, (snap(centre - FIXED_CAP / 2), fixed_base)))
    box(top, "TopMetal1", centre - 5, tank_p[1] - 0.5, centre + 5, fixed_base + 1.0)
    lead = n_stripes[middle] + 6.7
    patch = centre + FIXED_CAP / 2 + 2.0
    box(top, "Metal5", centre + FIXED_CAP / 2, fixed_base + 1.5, lead, fixed_base + 7.5)
    box(top, "TopMetal1", patch, fixed_base + 1.5, lead, fixed_base + 7.5)
    via(top, "Metal5", patch, fixed_base + 1.5, lead, fixed_base + 7.5)
    via(top, "TopMetal1", patch, fixed_base + 1.5, lead, fixed_base + 7.5)

    # plate-bias divider along the west edge: VDD and VSS at the foot, VMID at the head
    divider = kit("rppd", w=um(RES_W), l=um(DIVIDER_L))
    upper, lower = BUSES["VSS"][0] - 1.8, BUSES["VSS"][0] - 3.4
    top.add(gdstk.Reference(divider, (upper, 2.0)), gdstk.Reference(divider, (lower, 0.0)))
    box(top, "Metal1", upper + 0.02, 1.57, BUSES["VDD"][1], 1.87)
    via(top, "Metal1", BUSES["VDD"][0], 1.51, BUSES["VDD"][1], 1.93)
    box(top, "Metal1", lower + 0.02, -0.43, BUSES["VSS"][1], -0.13)
    via(top, "Metal1", BUSES["VSS"][0], -0.49, BUSES["VSS"][1], -0.07)
    head = DIVIDER_L + 2.13
    box(top, "Metal1", lower + 0.02, DIVIDER_L + 0.13, lower + 0.48, head + 0.3)
    box(top, "Metal1", lower + 0.02, head, BUSES["VMID"][1], head + 0.3)
    via(top, "Metal1", BUSES["VMID"][0], head - 0.06, BUSES["VMID"][1], head + 0.36)
    reach["VDD"] += [1.45]
    reach["VSS"] += [-0.55]
    reach["VMID"] += [head - 0.1, head + 0.4]

    # VMID decoupling in the north-west corner
    decoupling = kit("cmim", w=um(DECOUPLING_CAP), l=um(DECOUPLING_CAP))
    base = tank_p[1] + 2.5
    top.add(gdstk.Reference(decoupling, (2.0, base)))
    box(top, "Metal5", BUSES["VSS"][0], base, 1.4, base + 1.6)
    stack(top, "Metal2", "Metal5", BUSES["VSS"][0], base, BUSES["VSS"][1], base + 1.6)
    reach["VSS"] += [base + 1.6]
    middle_x = sum(BUSES["VMID"]) / 2
    box(top, "TopMetal1", middle_x - 0.85, base + 14.0, 3.0, base + 17.0)
    box(top, "Metal5", middle_x - 0.85, base + 14.0, middle_x + 0.85, base + 17.0)
    via(top, "Metal5", middle_x - 0.85, base + 14.0, middle_x + 0.85, base + 17.0)
    stack(top, "Metal2", "Metal4", middle_x - 0.4, base + 14.0, middle_x + 0.4, base + 17.0)
    via(top, "Metal4", middle_x - 0.4, base + 14.0, middle_x + 0.4, base + 17.0)
    reach["VMID"] += [base + 17.0]

    # west buses with the ports
    for name, (left, right) in BUSES.items():
        box(top, "Metal2", left, min(reach[name]), right, max(reach[name]))
        if name in ("B0", "B1", "B2", "B3", "VDD", "VSS"):
            label(top, "Metal2", name, (left + right) / 2, min(reach[name]) + 1.0)
    return top


# core

class Row:
    """One multi-finger PCell whose fingers and strips are wired one by one.

    Gates join a poly bar above ("T") or below ("B") the channel. A pair of dummy fingers
    ("D") gets its own bar above, tied to the strip between them. Strips go up to the top
    Metal1 bar ("up"), down to the bottom one ("down"), or through Via1 to a Metal2 strip of
    their own ("via"), which channel() joins.
    """

    def __init__(self, cell, kit, model, finger_width, length, gates, strips, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.width, self.length = finger_width, length
        self.pitch = length + 0.38
        fingers = len(gates)
        assert len(strips) == fingers + 1
        device = kit(model, w=um(round(finger_width * fingers, 3)), l=um(length), ng=str(fingers))
        cell.add(gdstk.Reference(device, (x, y)))
        top, bottom = y + finger_width, y
        self.top_bar, self.bottom_bar = (top + 0.43, top + 0.69), (bottom - 0.69, bottom - 0.43)

        # poly bars and gate contacts
        for side, low, high, reach in (("T", top + 0.36, top + 0.76, (top + 0.18, top + 0.36)),
                                       ("B", bottom - 0.76, bottom - 0.36, (bottom - 0.36, bottom - 0.18))):
            joined = [i for i, gate in enumerate(gates) if gate == side]
            if joined:
                box(cell, "GatPoly", self.finger(joined[0]) - 0.1, low, self.finger(joined[-1]) + length + 0.1, high)
            for i in joined:
                box(cell, "GatPoly", self.finger(i), reach[0], self.finger(i) + length, reach[1])
                centre = self.finger(i) + length / 2
                box(cell, "Cont", centre - 0.08, low + 0.12, centre + 0.08, low + 0.28)
        dummies = [i for i, gate in enumerate(gates) if gate == "D"]
        for first in dummies[::2]:
            box(cell, "GatPoly", self.finger(first) - 0.1, top + 0.36, self.finger(first + 1) + length + 0.1, top + 0.76)
            for i in (first, first + 1):
                box(cell, "GatPoly", self.finger(i), top + 0.18, self.finger(i) + length, top + 0.36)
            middle = self.strip(first + 1)
            box(cell, "Cont", middle - 0.08, top + 0.48, middle + 0.08, top + 0.64)
            box(cell, "Metal1", middle - 0.13, top + 0.43, middle + 0.13, top + 0.69)
            box(cell, "Metal1", middle - 0.08, top, middle + 0.08, top + 0.69)

        # strips
        for j, kind in enumerate(strips):
            s = self.strip(j)
            if kind == "up":
                box(cell, "Metal1", s - 0.08, top, s + 0.08, top + 0.69)
            elif kind == "down":
                box(cell, "Metal1", s - 0.08, bottom - 0.69, s + 0.08, bottom)
            elif kind == "via":
                for metal in ("Metal1", "Metal2"):
                    box(cell, metal, s - 0.125, bottom + 0.1, s + 0.125, top - 0.1)
                cuts(cell, "Via1", s - 0.095, bottom + 0.15, s + 0.095, top - 0.15, 0.19, 0.29)
        self.vias = [self.strip(j) for j, kind in enumerate(strips) if kind == "via"]

        # Metal1 bars over the contacts and the strips that join them
        self.spans = {}
        for side, bar, strip_kind in (("T", self.top_bar, "up"), ("B", self.bottom_bar, "down")):
            ends = [self.finger(i) - 0.1 for i, g in enumerate(gates) if g == side]
            ends += [self.finger(i) + length + 0.1 for i, g in enumerate(gates) if g == side]
            ends += [self.strip(j) + sign * 0.08 for j, k in enumerate(strips) if k == strip_kind for sign in (-1, 1)]
            if ends:
                self.spans[side] = (min(ends), max(ends))
                box(cell, "Metal1", min(ends), bar[0], max(ends), bar[1])
        self.left, self.right = x + 0.15, self.strip(fingers)

    def finger(self, i):
        return self.x + 0.34 + self.pitch * i

    def strip(self, j):
        return self.x + 0.15 + self.pitch * j

    def channel(self, metal, left=None, right=None):
        """Metal over the channel, joining the "via" strips; Metal3 lands on Via2 over each."""
        left = self.left - 0.3 if left is None else left
        right = self.right + 0.3 if right is None else right
        box(self.cell, metal, left, self.y + 0.1, right, self.y + self.width - 0.1)
        if metal == "Metal3":
            for s in self.vias:
                cuts(self.cell, "Via2", s - 0.095, self.y + 0.15, s + 0.095, self.y + self.width - 0.15, 0.19, 0.29)


def units(first, second, count_first, count_second):
    """Two-finger units of two devices in ABBA order, any rest at the end."""
    order = []
    while count_first and count_second:
        for unit in ("A", "B", "B", "A"):
            if unit == "A" and count_first:
                order.append(first)
                count_first -= 1
            elif unit == "B" and count_second:
                order.append(second)
                count_second -= 1
    return order + [first] * count_first + [second] * count_second


def core(library, kit):
    top = library.new_cell("core")
    centre = (PAIR_FINGERS * 2 + 4) * 0.51 / 2 + 0.15

    # mirror rows, XM4 at the middle of the two inner rows, dummies at the ends
    per_row = (MIRROR_FINGERS + REFERENCE_FINGERS) // 2 // MIRROR_ROWS
    assert per_row * 2 * MIRROR_ROWS == MIRROR_FINGERS + REFERENCE_FINGERS
    references = REFERENCE_FINGERS // 2
    mirror_left = snap(centre - ((per_row + 2) * 2 * (MIRROR_L + 0.38) + 0.3) / 2)
    rows = []
    for index in range(MIRROR_ROWS):
        y = index * 4.6
        inner = index in (MIRROR_ROWS // 2 - 1, MIRROR_ROWS // 2)
        holds = [False] * per_row
        if inner and references:
            holds[per_row // 2] = True
            references -= 1
        gates = ["D", "D"] + ["T"] * (2 * per_row) + ["D", "D"]
        strips = ["via"] * 3
        for reference in holds:
            strips += ["up" if reference else "down", "via"]
        strips += ["via"] * 2
        row = Row(top, kit, "nmos", 2.0, MIRROR_L, gates, strips, mirror_left, y)
        row.channel("Metal2")
        low, high = row.spans["B"]
        for metal in ("Metal1", "Metal2", "Metal3"):
            box(top, metal, low, y - 1.2, high, y - 0.43)
        via(top, "Metal1", low, y - 1.2, high, y - 0.43)
        via(top, "Metal2", low, y - 1.2, high, y - 0.43)
        low, high = row.spans["T"]
        box(top, "Metal1", low, y + 2.43, high, y + 2.95)
        rows.append(row)
    assert references == 0

    # substrate ties above and below the mirror
    span = (-2.0, 2 * centre + 2.0)
    strip_width = um(round(span[1] - span[0], 3))
    tie = kit("ptap1", w=strip_width, l="1u")
    ties = (-2.7, rows[-1].y + 3.5)
    for y in ties:
        top.add(gdstk.Reference(tie, (span[0], y)))

    # straps on Metal4: IREF, MIRROR, VSS
    straps = {"IREF": centre - 8.0, "MIRROR": centre, "VSS": centre + 8.0}
    for row in rows:
        x = straps["IREF"]
        stack(top, "Metal1", "Metal4", x - 0.4, row.y + 2.43, x + 0.4, row.y + 2.95)
        x = straps["MIRROR"]
        box(top, "Metal4", x - 0.4, row.y - 1.2, x + 0.4, row.y - 0.43)
        via(top, "Metal3", x - 0.4, row.y - 1.2, x + 0.4, row.y - 0.43)
        x = straps["VSS"]
        stack(top, "Metal2", "Metal4", x - 0.4, row.y + 0.6, x + 0.4, row.y + 1.4)
    for y in ties:
        x = straps["VSS"]
        stack(top, "Metal1", "Metal4", x - 0.4, y + 0.1, x + 0.4, y + 0.9)

    # enable switch, EN bar above, TAIL through Metal2 and Metal3, MIRROR below
    switch_y = rows[-1].y + 6.8
    gates = ["T"] * ENABLE_FINGERS
    strips = ["via" if j % 2 == 0 else "down" for j in range(ENABLE_FINGERS + 1)]
    switch_left = centre - (ENABLE_FINGERS * 0.51 + 0.3) / 2
    enable = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, snap(switch_left), switch_y)
    low, high = enable.spans["B"]
    for metal in ("Metal1", "Metal2", "Metal3"):
        box(top, metal, low, switch_y - 1.8, high, switch_y - 0.43)
    via(top, "Metal1", low, switch_y - 1.8, high, switch_y - 0.69)
    via(top, "Metal2", low, switch_y - 1.8, high, switch_y - 0.43)
    x = straps["MIRROR"]
    box(top, "Metal4", x - 0.4, rows[0].y - 1.2, x + 0.4, switch_y - 0.43)
    via(top, "Metal3", x - 0.4, switch_y - 1.8, x + 0.4, switch_y - 0.43)
    box(top, "Metal1", -6.0, enable.top_bar[0], enable.spans["T"][1], enable.top_bar[1])
    label(top, "Metal1", "EN", -5.8, (enable.top_bar[0] + enable.top_bar[1]) / 2)

    # cross-coupled pair in ABBA units between dummies; XM1 drains up to TANKP and gates on
    # the TANKN bar below, XM2 the other way round
    pair_y = switch_y + 7.0
    order = units("A", "B", PAIR_FINGERS // 2, PAIR_FINGERS // 2)
    gates = ["D", "D"] + [g for unit in order for g in (("B", "B") if unit == "A" else ("T", "T"))] + ["D", "D"]
    strips = ["via"] * 3
    for unit in order:
        strips += ["up" if unit == "A" else "down", "via"]
    strips += ["via"] * 2
    pair = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, 0.0, pair_y)

    # TAIL on Metal3 over both channels, joined round the ends of the TANKN bus. Metal2 is
    # kept to the source strips, away from the drains.
    west, east = -3.5, pair.right + 3.5
    for row in (pair, enable):
        row.channel("Metal3", west, east)
    for x in (west, east - 1.5):
        box(top, "Metal3", x, switch_y + 0.1, x + 1.5, pair_y + 1.9)

    # Tank buses: Metal5 and TopMetal1 fed from the Metal1 bars through small stacks every
    # 2 um. Full Metal1 to Metal4 plates here put 40 fF more on each tank node, most of it
    # to TAIL beside them.
    for side, (low_y, high_y), bar in (("T", (pair_y + 2.43, pair_y + 5.5), (pair_y + 2.43, pair_y + 2.95)),
                                       ("B", (pair_y - 3.76, pair_y - 0.43), (pair_y - 0.95, pair_y - 0.43))):
        low, high = pair.spans[side]
        box(top, "Metal1", low, bar[0], high, bar[1])
        for x in [low + 2.04 * k for k in range(int((high - low - 0.8) / 2.04) + 1)]:
            stack(top, "Metal1", "Metal5", x, bar[0], x + 0.8, bar[1])
        stack(top, "Metal5", "TopMetal1", low, low_y, high, high_y)
    north = pair_y + 9.0
    for name, x, bottom in (("TANKP", centre - 13.0, pair_y + 2.43), ("TANKN", centre + 7.0, pair_y - 3.76)):
        box(top, "TopMetal2", x, bottom, x + 6.0, north)
        via(top, "TopMetal1", x, bottom, x + 6.0, bottom + 3.07 if name == "TANKP" else pair_y - 0.43)
        label(top, "TopMetal2", name, x + 3.0, north - 0.5)

    # bias copy: XM6 beside the mirror, XM7 and XM8 below it in their own well
    gates = ["T"] * COPY_NMOS_FINGERS
    strips = ["via" if j % 2 == 0 else "down" for j in range(COPY_NMOS_FINGERS + 1)]
    copy_left = snap(mirror_left - COPY_NMOS_FINGERS * (COPY_NMOS_L + 0.38) - 3.0)
    copy = Row(top, kit, "nmos", COPY_NMOS_W / COPY_NMOS_FINGERS, COPY_NMOS_L, gates, strips, copy_left, 0.0)
    copy.channel("Metal2", copy.left - 0.3, rows[0].left)
    low, high = copy.spans["B"]
    box(top, "Metal1", low, -1.2, high, -0.43)
    x = (low + high) / 2
    stack(top, "Metal1", "Metal3", x - 0.4, -1.2, x + 0.4, -0.43)
    low, high = copy.spans["T"]
    iref_y = (copy.width + 0.43, copy.width + 0.95)
    box(top, "Metal1", low, iref_y[0], high, iref_y[1])
    stack(top, "Metal1", "Metal4", x - 0.4, iref_y[0], x + 0.4, iref_y[1])
    box(top, "Metal4", x - 0.4, iref_y[0], straps["IREF"] + 0.4, iref_y[1])

    gates = ["T"] * (2 * COPY_PMOS_FINGERS)
    strips = ["via"]
    for unit in units("A", "B", COPY_PMOS_FINGERS // 2, COPY_PMOS_FINGERS // 2):
        strips += ["up" if unit == "A" else "down", "via"]
    width = COPY_PMOS_W / COPY_PMOS_FINGERS
    length = 2 * COPY_PMOS_FINGERS * (COPY_PMOS_L + 0.38) + 0.3
    well_y = ties[0] - 1.3 - width
    source = Row(top, kit, "pmos", width, COPY_PMOS_L, gates, strips, snap(centre - length / 2), well_y)
    source.channel("Metal2", source.left - 0.3, source.right + 1.5)
    low, high = source.spans["T"]
    box(top, "Metal1", low, well_y + width + 0.43, high, well_y + width + 0.95)
    low, high = source.spans["B"]
    box(top, "Metal1", low, well_y - 1.2, high, well_y - 0.43)
    label(top, "Metal1", "IVB", (low + high) / 2, well_y - 0.8)
    tap_y = well_y - 2.6
    top.add(gdstk.Reference(kit("ntap1", w=um(round(length + 2.0, 3)), l="1u"), (snap(source.x - 1.0), tap_y)))
    box(top, "NWell", source.x - 1.3, tap_y - 0.3, source.x + length + 1.3, well_y + width + 0.31)
    x = source.right + 0.8
    stack(top, "Metal1", "Metal2", x - 0.3, tap_y + 0.1, x + 0.3, tap_y + 0.9)
    box(top, "Metal2", x - 0.3, tap_y + 0.1, x + 0.3, well_y + 1.0)
    label(top, "Metal2", "VDD", x, well_y + 1.0)

    # PDIODE from the drain of XM6 round to the gates of XM7 and XM8
    x = (copy.spans["B"][0] + copy.spans["B"][1]) / 2
    gate_y = well_y + width + 0.43
    box(top, "Metal3", x - 0.4, gate_y, x + 0.4, -0.43)
    box(top, "Metal3", x - 0.4, gate_y, source.spans["T"][0] + 0.8, gate_y + 0.52)
    stack(top, "Metal1", "Metal3", source.spans["T"][0], gate_y, source.spans["T"][0] + 0.8, gate_y + 0.52)

    # straps, with the IREF and VSS ports
    x = straps["IREF"]
    box(top, "Metal4", x - 0.4, min(iref_y[0], rows[0].y + 2.43), x + 0.4, max(iref_y[1], rows[-1].y + 2.95))
    label(top, "Metal4", "IREF", x, rows[-1].y + 2.7)
    x = straps["VSS"]
    box(top, "Metal4", x - 0.4, ties[0] + 0.1, x + 0.4, ties[1] + 0.9)
    label(top, "Metal4", "VSS", x, ties[1] + 0.5)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=["bank", "core"], help="blocks to draw")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)
    for name in arguments.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        kit = Kit(library)
        {"bank": bank, "core": core}[name](library, kit)
        path = os.path.join(arguments.output, f"{name}.gds")
        library.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
