#!/usr/bin/env python3
"""Drawn blocks of Nartune: kit PCells placed with gdstk and joined with straight metal."""

import argparse
import math
import os
import sys
import tempfile

import gdstk

# Bank sizes, as in cells/bank.spice. A wider switch needs a wider UNIT_WIDTH, because at 28
# fingers beside 10.8 um plates the gate bar runs into the plate stacks and LVS fails.
UNIT_CAP = 10.5          # XC1, XC2 of bank_unit
SWITCH_W = 46            # XM1 of bank_unit
SWITCH_FINGERS = 23
SMALL_W = 1              # XM2, XM3 of bank_unit, XJ0 to XJ3 of bank
PLATE_RES_L = (16.8, 11.2)  # XR2, XR4 to VSS and XR1, XR3 to BIAS of bank_unit (rhigh)
RES_W = 0.5
DRIVER_W = 8             # XI0 to XI3 of bank, two-micron fingers
DRIVER_FINGERS = 4
FIXED_CAP = 22.5         # XCF of bank
LENGTH = 0.13

# core sizes, as in cells/core.spice; two-micron fingers unless noted
PAIR_FINGERS = 80        # XM1, XM2, each
MIRROR_L = 0.5
REFERENCE_FINGERS = 8    # XM4
# tail mirror drains and their fingers: XMM, then XMS0 to XMS4
SEGMENTS = [("DM", 220), ("D0", 13), ("D1", 26), ("D2", 52), ("D3", 104), ("D4", 208)]
MIRROR_ROWS = 8
ROW_PITCH = 6.2
# segment switches onto SUM: drain, gate, fingers of each of the two stacked halves
SWITCHES = [("DM", "VDD", 43), ("D0", "T0", 3), ("D1", "T1", 6),
            ("D2", "T2", 12), ("D3", "T3", 24), ("D4", "T4", 48)]
ENABLE_FINGERS = 240     # XSE, XSD, each
DUMP_FINGERS = 160       # XMD
FILTER_RES_L = 31        # XR1 (rhigh)
CAP_DEVICES = 6          # XC1, drawn as six 8-finger devices of 20 um fingers
CAP_FINGERS = 8
CAP_L = 10
COPY_W = 11.82           # XM6, XM6B, XM6C, each
COPY_FINGERS = 6
COPY_PMOS_W = 32         # XM7, XM8, each
COPY_PMOS_FINGERS = 16
COPY_PMOS_L = 1.0

# bank floorplan: 5 x 3 units in a ring of dummies
UNIT_WIDTH = 40.0
UNIT_HEIGHT = 17.2
CAP_X, CAP_Y = 1.0, 6.2      # corner of the left unit capacitor; the right one is its mirror image
STRIPE_WIDTH = 6.7           # TopMetal2 tank stripe over each column of top plates
STRIPE_LEFT = CAP_X + UNIT_CAP / 2 - STRIPE_WIDTH / 2
PITCH = LENGTH + 0.38        # finger pitch of the kit's MOS PCells
RESISTOR_ROWS = (0.5, 2.1)   # y of the lower (VSS) and upper (BIAS) plate resistors
BIAS_X = 19.0                # BIAS riser, onto the upper row's bar
SWITCH_X = round(UNIT_WIDTH / 2 - (SWITCH_FINGERS * PITCH + 0.3) / 2, 3)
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
    capacitor, inset = unit_capacitor(kit)
    cell.add(gdstk.Reference(capacitor, (CAP_X, CAP_Y)),
             gdstk.Reference(capacitor, (UNIT_WIDTH - CAP_X - UNIT_CAP, CAP_Y)))
    plate_left = CAP_X + UNIT_CAP + 0.6
    plate_right = UNIT_WIDTH - plate_left

    # top plates to TopMetal2, joined into stripes by the array
    for left in (STRIPE_LEFT, UNIT_WIDTH - STRIPE_LEFT - STRIPE_WIDTH):
        box(cell, "TopMetal2", left, CAP_Y + inset, left + STRIPE_WIDTH, CAP_Y + UNIT_CAP - inset)
        via(cell, "TopMetal1", left, CAP_Y + inset, left + STRIPE_WIDTH, CAP_Y + UNIT_CAP - inset)

    # Plate dividers in two rows, PLATEP's resistors on the left and PLATEN's mirrored on the
    # right: the lower row runs to VSS at the middle riser, the upper row to BIAS.
    for y, length in zip(RESISTOR_ROWS, PLATE_RES_L):
        resistor = kit("rhigh", w=um(RES_W), l=um(length))
        inner = length + 1.29
        cell.add(gdstk.Reference(resistor, (inner - 0.28, y), rotation=math.pi / 2),
                 gdstk.Reference(resistor, (UNIT_WIDTH - 1.01, y), rotation=math.pi / 2))
        box(cell, "Metal1", inner - 0.13, y + 0.02, UNIT_WIDTH - inner + 0.13, y + 0.48)
    low, high = RESISTOR_ROWS[0] + 0.02, RESISTOR_ROWS[1] + 0.48
    box(cell, "Metal1", 0.60, low, 0.86, high)
    box(cell, "Metal1", UNIT_WIDTH - 0.86, low, UNIT_WIDTH - 0.60, high)
    middle = RESISTOR_ROWS[0] + 0.25
    via(cell, "Metal1", UNIT_WIDTH / 2 - 0.145, middle - 0.145, UNIT_WIDTH / 2 + 0.145, middle + 0.145)

    # outer ends up to the bottom plates
    for x, y, stack_left in ((0.73, RESISTOR_ROWS[0] + 0.25, 0.45), (UNIT_WIDTH - 0.73, RESISTOR_ROWS[1] + 0.25, UNIT_WIDTH - 1.25)):
        via(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        box(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, CAP_Y)
        stack(cell, "Metal2", "Metal5", stack_left, CAP_Y - 0.4, stack_left + 0.8, CAP_Y + 0.4)

    # Differential switch, gate bar below. PLATEP strips run up to their bus in Metal1 and
    # PLATEN strips drop to theirs in Metal2 from the foot of the channel only. Metal2 laid
    # over every strip put 14 fF between the plates, which cost 4 fF of step. The PLATEP bus
    # stays on Metal1 and the plate stacks cover only their landings, because a Metal2 bus
    # and full-height stacks put another 1.5 fF from PLATEP to VSS.
    switch = kit("nmos", w=um(SWITCH_W), l=um(LENGTH), ng=str(SWITCH_FINGERS))
    origin = SWITCH_X
    span = SWITCH_FINGERS * PITCH + 0.3
    cell.add(gdstk.Reference(switch, (origin, 9.4)))
    box(cell, "GatPoly", origin + 0.24, 8.82, origin + span - 0.24, 9.22)
    for finger in range(SWITCH_FINGERS):
        x = origin + 0.405 + PITCH * finger
        box(cell, "Cont", x - 0.08, 8.94, x + 0.08, 9.10)
    box(cell, "Metal1", origin - 0.685, 8.89, origin + span + 0.685, 9.15)
    for strip in range(SWITCH_FINGERS + 1):
        x = origin + 0.15 + PITCH * strip
        if strip % 2:
            box(cell, "Metal1", x - 0.08, 11.3, x + 0.08, 11.9)
            bus_end = x + 0.08
        else:
            box(cell, "Metal1", x - 0.125, 9.4, x + 0.125, 10.15)
            cuts(cell, "Via1", x - 0.095, 9.45, x + 0.095, 10.1, 0.19, 0.22)
            box(cell, "Metal2", x - 0.125, 7.9, x + 0.125, 10.15)
    box(cell, "Metal1", plate_left - 0.95, 11.8, bus_end, 12.4)
    box(cell, "Metal2", origin + 0.025, 7.9, plate_right + 0.95, 8.5)
    stack(cell, "Metal1", "Metal5", plate_left - 0.95, 11.8, plate_left - 0.15, 12.4)
    stack(cell, "Metal2", "Metal5", plate_left - 0.95, 6.3, plate_left - 0.15, 6.7)
    box(cell, "Metal2", plate_right + 0.15, 6.3, plate_right + 0.95, 8.5)
    stack(cell, "Metal2", "Metal5", plate_right + 0.15, 7.9, plate_right + 0.95, 8.5)

    # pull-downs XM2, XM3 and the substrate tie
    nmos = kit("nmos", w=um(SMALL_W), l=um(LENGTH), ng="1")
    west, east = origin - 1.785, origin + span + 0.975
    for x in (west, east):
        cell.add(gdstk.Reference(nmos, (x, 6.0)))
        gate_pad(cell, x, 6.0)
    cell.add(gdstk.Reference(kit("ptap1", w="1u", l="1u"), (UNIT_WIDTH / 2 - 0.5, 6.0)))

    # SW: gate line under the row, up both sides to the switch's gate bar
    box(cell, "Metal1", west + 0.255, 5.45, east + 0.555, 5.75)
    box(cell, "Metal1", origin - 0.685, 5.45, origin - 0.425, 9.15)
    box(cell, "Metal1", origin + span + 0.425, 5.45, origin + span + 0.685, 9.15)

    # drains of the pull-downs to the plate stacks
    for x, stub in ((west + 0.15, (plate_left - 0.95, west + 0.295)), (east + 0.66, (east + 0.515, plate_right + 0.95))):
        box(cell, "Metal1", x - 0.125, 6.305, x + 0.125, 6.695)
        via(cell, "Metal1", x - 0.145, 6.355, x + 0.145, 6.645)
        box(cell, "Metal2", stub[0], 6.3, stub[1], 6.7)

    # VSS risers; SW and BIAS get theirs from the array, which knows the bit
    for x, pad in ((west + 0.66, True), (UNIT_WIDTH / 2, False), (east + 0.15, True)):
        riser(cell, x, sum(TRACKS["VSS"]) / 2, 6.5, pad)
    return cell


def unit_capacitor(kit):
    """The unit cap_cmim and the inset of its top plate, which the PCell sets by the plate's size."""
    capacitor = kit("cmim", w=um(UNIT_CAP), l=um(UNIT_CAP))
    number, datatype = LAYERS["TopMetal1"]
    plate = [p.bounding_box() for p in capacitor.polygons if (p.layer, p.datatype) == (number, datatype)]
    return capacitor, round(min(low[0] for low, high in plate), 3)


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
    capacitor = unit_capacitor(kit)[0]
    cell.add(gdstk.Reference(capacitor, (CAP_X, CAP_Y)),
             gdstk.Reference(capacitor, (UNIT_WIDTH - CAP_X - UNIT_CAP, CAP_Y)))
    edge, middle = CAP_X + UNIT_CAP, CAP_Y + UNIT_CAP / 2
    for mirrored in (False, True):
        def span(low, high):
            return (UNIT_WIDTH - high, UNIT_WIDTH - low) if mirrored else (low, high)

        # top plate out past the capacitor and down to the bottom plate
        left, right = span(edge - 1.3, edge + 2.2)
        box(cell, "TopMetal1", left, middle - 1.6, right, middle + 1.4)
        left, right = span(edge + 0.5, edge + 2.2)
        box(cell, "Metal5", left, middle - 1.6, right, middle + 1.4)
        left, right = span(edge + 1.2, edge + 1.62)
        cuts(cell, "TopVia1", left, middle - 0.73, right, middle + 0.53, 0.42, 0.42)

        # bottom plate to the VSS track
        left, right = span(5.55, 6.25)
        box(cell, "Metal4", left, 0.35, right, 6.4)
        via(cell, "Metal3", left, 0.3, right, 0.9)
        via(cell, "Metal4", left, 5.8, right, 6.4)
    return cell


# Metal3 tracks at the foot of each row
SIGNALS = ["B0", "B1", "B2", "B3", "BIAS0", "BIAS1", "BIAS2", "BIAS3", "VDD"]
TRACKS = {"VSS": (0.3, 0.9)} | {name: (1.15 + 0.5 * k, 1.4 + 0.5 * k) for k, name in enumerate(SIGNALS)}
# Metal2 buses on the west side
BUSES = {name: (-1.4 - k, -0.8 - k) for k, name in enumerate(
    ["B3", "B2", "B1", "B0", "BIAS3", "BIAS2", "BIAS1", "BIAS0"])} | {"VDD": (-9.8, -8.8), "VSS": (-11.2, -10.2)}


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

    # units in a ring of dummies, bit groups centred on the middle unit, numbered as in the
    # schematic so that the extracted plates carry the names of their units
    numbers = {0: 1, 1: 2, 2: 4, 3: 8}
    for row in range(ROWS + 2):
        y = row * UNIT_HEIGHT
        for column in range(COLUMNS + 2):
            x = column * UNIT_WIDTH
            active = 0 < row <= ROWS and 0 < column <= COLUMNS
            top.add(gdstk.Reference(unit if active else dummy, (x, y)))
            if active:
                bit = BITS[row - 1][column - 1]
                riser(top, x + SWITCH_X + 0.315, y + sum(TRACKS[f"B{bit}"]) / 2, y + 5.6, False)
                riser(top, x + BIAS_X, y + sum(TRACKS[f"BIAS{bit}"]) / 2, y + RESISTOR_ROWS[1] + 0.25, False)
                label(top, "Metal2", f"XU{numbers[bit]}_PLATEP", x + 0.73, y + 3.0)
                label(top, "Metal2", f"XU{numbers[bit]}_PLATEN", x + UNIT_WIDTH - 0.73, y + 4.0)
                numbers[bit] += 1
        names = ["VSS"] + SIGNALS[:8] if 0 < row <= ROWS else ["VSS"]
        tracks(top, y, names, east, reach)

    # Plate-bias drivers, one a bit, in a row of their own above the array. The PMOS drains
    # share a Metal2 strip over its channel with the NMOS drain, sources go up to a VDD bar
    # round to the well tie, and both gates sit on one Metal1 bar below.
    y = (ROWS + 2) * UNIT_HEIGHT
    tracks(top, y, ["VSS"] + SIGNALS, 4.0 + 9.0 * 4, reach)
    nmos = kit("nmos", w=um(SMALL_W), l=um(LENGTH), ng="1")
    device_y = y + 7.0
    for bit in range(4):
        x = 2.0 + 9.0 * bit
        top.add(gdstk.Reference(nmos, (x, device_y)))
        gate_pad(top, x, device_y)
        strips = ["up" if j % 2 == 0 else "via" for j in range(DRIVER_FINGERS + 1)]
        driver = Row(top, kit, "pmos", DRIVER_W / DRIVER_FINGERS, LENGTH, ["B"] * DRIVER_FINGERS, strips, x + 1.6, device_y)
        driver.channel("Metal2", x + 0.515, driver.right + 0.3)
        tie = snap(driver.right + 0.8)
        top.add(gdstk.Reference(kit("ntap1", w="1u", l="1u"), (tie, device_y)),
                gdstk.Reference(kit("ptap1", w="1u", l="1u"), (tie + 1.8, device_y)))
        box(top, "NWell", x + 1.29, device_y - 0.31, tie + 1.31, device_y + driver.width + 0.31)
        box(top, "Metal1", x + 0.255, device_y - 0.55, driver.spans["B"][1], device_y - 0.25)
        box(top, "Metal1", driver.spans["T"][0], device_y + driver.width + 0.43, tie + 0.75, device_y + driver.width + 0.69)
        box(top, "Metal1", tie + 0.25, device_y + 0.2, tie + 0.75, device_y + driver.width + 0.69)
        for riser_x, name, riser_top, pad in ((x + 0.15, "VSS", 0.5, True), (x + 0.66, f"BIAS{bit}", 0.5, True),
                                               (x + 1.2, f"B{bit}", -0.4, False), (tie + 0.5, "VDD", 0.5, False),
                                               (tie + 2.3, "VSS", 0.5, False)):
            riser(top, riser_x, y + sum(TRACKS[name]) / 2, device_y + riser_top, pad)

    # tank stripes on TopMetal2, TANKN bus below TANKP bus on TopMetal1
    first = UNIT_HEIGHT + CAP_Y + unit_capacitor(kit)[1]
    last = (ROWS + 2) * UNIT_HEIGHT
    tank_n, tank_p = (last + 1.1, last + 6.1), (last + 8.1, last + 13.1)
    fixed_base = tank_p[1] + 2.0
    north = fixed_base + FIXED_CAP + 0.6
    p_stripes = [c * UNIT_WIDTH + STRIPE_LEFT for c in range(1, COLUMNS + 1)]
    n_stripes = [(c + 1) * UNIT_WIDTH - STRIPE_LEFT - STRIPE_WIDTH for c in range(1, COLUMNS + 1)]
    box(top, "TopMetal1", n_stripes[0], tank_n[0], n_stripes[-1] + STRIPE_WIDTH, tank_n[1])
    box(top, "TopMetal1", p_stripes[0], tank_p[0], p_stripes[-1] + STRIPE_WIDTH, tank_p[1])
    middle = COLUMNS // 2
    for index, left in enumerate(p_stripes):
        box(top, "TopMetal2", left, first, left + STRIPE_WIDTH, north if index == middle else tank_p[1])
        via(top, "TopMetal1", left, tank_p[0], left + STRIPE_WIDTH, tank_p[1])
    for index, left in enumerate(n_stripes):
        box(top, "TopMetal2", left, first, left + STRIPE_WIDTH, north if index == middle else tank_n[1])
        via(top, "TopMetal1", left, tank_n[0], left + STRIPE_WIDTH, tank_n[1])
    label(top, "TopMetal2", "TANKP", p_stripes[middle] + STRIPE_WIDTH / 2, north - 0.5)
    label(top, "TopMetal2", "TANKN", n_stripes[middle] + STRIPE_WIDTH / 2, north - 0.5)

    # fixed capacitor between the leads: top plate down to the TANKP bus, bottom plate over to TANKN
    centre = east / 2
    fixed = kit("cmim", w=um(FIXED_CAP), l=um(FIXED_CAP))
    top.add(gdstk.Reference(fixed, (snap(centre - FIXED_CAP / 2), fixed_base)))
    box(top, "TopMetal1", centre - 5, tank_p[1] - 0.5, centre + 5, fixed_base + 1.0)
    lead = n_stripes[middle] + STRIPE_WIDTH
    patch = centre + FIXED_CAP / 2 + 2.0
    box(top, "Metal5", centre + FIXED_CAP / 2, fixed_base + 1.5, lead, fixed_base + 7.5)
    box(top, "TopMetal1", patch, fixed_base + 1.5, lead, fixed_base + 7.5)
    via(top, "Metal5", patch, fixed_base + 1.5, lead, fixed_base + 7.5)
    via(top, "TopMetal1", patch, fixed_base + 1.5, lead, fixed_base + 7.5)

    # west buses with the ports
    for name, (left, right) in BUSES.items():
        box(top, "Metal2", left, min(reach[name]), right, max(reach[name]))
        if name in ("B0", "B1", "B2", "B3", "VDD", "VSS"):
            low, high = min(reach[name]), max(reach[name])
            label(top, "Metal2", name, (left + right) / 2, low + min(1.0, (high - low) / 2))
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


def spread(counts):
    """Drain of each two-finger unit, every segment spread evenly along the sequence."""
    slots = []
    for name, units in counts.items():
        slots += [((k + 0.5) / units, name) for k in range(units)]
    return [name for _, name in sorted(slots)]


def core(library, kit):
    top = library.new_cell("core")
    centre = (PAIR_FINGERS * 2 + 4) * 0.51 / 2 + 0.15
    names = [name for name, _ in SEGMENTS]

    # XSE and XSD are the widest rows, and the tail nodes' Metal3 runs 3.5 um past them
    enable_x = snap(centre - (ENABLE_FINGERS * PITCH + 0.3) / 2)
    west = snap(enable_x - 3.5)
    east = snap(2 * centre - west)

    # Mirror rows: the minimum part and the five segments share every row, spread evenly,
    # with two dummies at each end. Each drain strip climbs on Metal2 to its own Metal3 track
    # above the row.
    order = spread({name: fingers // 2 for name, fingers in SEGMENTS})
    sizes = [len(order) // MIRROR_ROWS + (1 if r < len(order) % MIRROR_ROWS else 0) for r in range(MIRROR_ROWS)]
    odd = [name for name, fingers in SEGMENTS if fingers % 2]
    assert len(odd) <= 1 and (not odd or len(order) % MIRROR_ROWS)
    mirror_left = snap(centre - ((max(sizes) + 2) * 2 * (MIRROR_L + 0.38) + 0.3) / 2)

    def track(y, k):
        return y + 3.0 + 0.5 * k

    # a substrate tie across the middle of the array as well as above and below it (LU.b)
    middle = MIRROR_ROWS // 2
    rows, start = [], 0
    for index, count in enumerate(sizes):
        y = index * ROW_PITCH + (2.0 if index >= middle else 0.0)
        drains = order[start:start + count]
        start += count

        # An odd segment's last finger ends the shortest row, on a drain strip of its own.
        # The dummies beyond it sit on that drain too, so that they are shorted and LVS drops them.
        single = bool(odd) and index == MIRROR_ROWS - 1
        gates = ["D", "D"] + ["T"] * (2 * count + single) + ["D", "D"]
        strips = ["down"] * 3
        for _ in drains:
            strips += ["via", "down"]
        strips += ["via"] * 3 if single else ["down"] * 2
        row = Row(top, kit, "nmos", 2.0, MIRROR_L, gates, strips, mirror_left, y)
        risers = [(row.strip(3 + 2 * i), name) for i, name in enumerate(drains)]
        if single:
            risers.append((row.strip(3 + 2 * count), odd[0]))
            row.channel("Metal2", row.strip(3 + 2 * count) - 0.125, row.right + 0.125)
        for x, name in risers:
            ty = track(y, names.index(name))
            box(top, "Metal2", x - 0.125, y + 1.9, x + 0.125, ty + 0.29)
            box(top, "Metal2", x - 0.145, ty, x + 0.145, ty + 0.29)
            box(top, "Via2", x - 0.095, ty + 0.05, x + 0.095, ty + 0.24)
        for k in range(len(names)):
            box(top, "Metal3", row.left - 0.3, track(y, k), row.right + 0.3, track(y, k) + 0.29)
        rows.append(row)

    # VSS on Metal2 west of the rows, from the source bars and the substrate ties
    vss_x = (mirror_left - 2.6, mirror_left - 1.8)
    for row in rows:
        low = row.spans["B"][0]
        box(top, "Metal1", vss_x[0], row.y - 1.0, vss_x[1], row.y - 0.43)
        box(top, "Metal1", vss_x[1], row.y - 0.69, low, row.y - 0.43)
        via(top, "Metal1", vss_x[0], row.y - 1.0, vss_x[1], row.y - 0.43)
    rows_east = max(row.right for row in rows) + 1.0
    tie = kit("ptap1", w=um(round(rows_east - vss_x[0], 3)), l="1u")
    wide_tie = kit("ptap1", w=um(round(east + 1.5 - west, 3)), l="1u")
    ties = (-2.7, rows[-1].y + 6.0)
    top.add(gdstk.Reference(wide_tie, (west, ties[1])))
    top.add(gdstk.Reference(tie, (vss_x[0], rows[middle - 1].y + 6.0)))
    for y in ties + (rows[middle - 1].y + 6.0,):
        stack(top, "Metal1", "Metal2", vss_x[0], y + 0.1, vss_x[1], y + 0.9)
    box(top, "Metal2", vss_x[0], ties[0] + 0.1, vss_x[1], ties[1] + 0.9)

    # MG on Metal4 over a source strip near the west end of every row
    mg_x = rows[0].strip(8)
    for row in rows:
        stack(top, "Metal1", "Metal4", mg_x - 0.3, row.y + 2.36, mg_x + 0.3, row.y + 2.76)
    box(top, "Metal4", mg_x - 0.3, rows[0].y + 2.36, mg_x + 0.3, rows[-1].y + 2.76)

    # dump load XMD: gates and drains on the VDD bar above, DUMP on the source strips
    dump_y = rows[-1].y + 8.0
    gates = ["T"] * DUMP_FINGERS
    strips = ["via" if j % 2 == 0 else "up" for j in range(DUMP_FINGERS + 1)]
    dump = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, snap(centre - (DUMP_FINGERS * PITCH + 0.3) / 2), dump_y)

    # XSD: ENN on the bar below, DUMP on the via strips, SUM on the bar above
    disable_y = dump_y + 4.2
    gates = ["B"] * ENABLE_FINGERS
    strips = ["via" if j % 2 == 0 else "up" for j in range(ENABLE_FINGERS + 1)]
    disable = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, enable_x, disable_y)
    low, high = disable.spans["B"]
    label(top, "Metal1", "ENN", (low + high) / 2, disable_y - 0.56)
    low, high = disable.spans["T"]
    stack(top, "Metal1", "Metal3", low, disable_y + 2.43, high, disable_y + 2.95)

    # DUMP on one Metal3 sheet over XMD and XSD
    for row in (dump, disable):
        row.channel("Metal3", west, east)
    box(top, "Metal3", west, dump_y + 0.1, east, disable_y + 1.9)

    # Segment switches, a column each: two halves from the drain on the middle bar to SUM,
    # the lower one gated from its foot and the upper one from its head. Both gate bars
    # meet on a Metal2 strap beside the column, west of the minimum part's column (its gate
    # takes VDD from that side) and east of every other.
    lower_y = disable_y + 4.2
    upper_y = lower_y + 3.6
    width = sum(fingers * PITCH + 0.3 for *_, fingers in SWITCHES) + 1.2 * (len(SWITCHES) - 1)
    x = snap(centre - width / 2)
    lower, upper = [], []
    for drain, gate, fingers in SWITCHES:
        gates = ["B"] * fingers
        strips = ["via" if j % 2 == 0 else "up" for j in range(fingers + 1)]
        below = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, x, lower_y)
        gates = ["T"] * fingers
        strips = ["via" if j % 2 == 0 else "down" for j in range(fingers + 1)]
        above = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, x, upper_y)
        low = min(below.spans["T"][0], above.spans["B"][0])
        high = max(below.spans["T"][1], above.spans["B"][1])
        box(top, "Metal1", low, lower_y + 2.43, high, upper_y - 0.43)

        # gate strap
        strap = snap(x - 0.6 if gate == "VDD" else below.right + 0.6)
        for row, side, bar in ((below, "B", lower_y - 0.56), (above, "T", upper_y + 2.56)):
            low, high = row.spans[side]
            box(top, "Metal1", min(low, strap - 0.145), bar - 0.13, max(high, strap + 0.145), bar + 0.13)
            box(top, "Metal1", strap - 0.145, bar - 0.2, strap + 0.145, bar + 0.2)
            via(top, "Metal1", strap - 0.145, bar - 0.2, strap + 0.145, bar + 0.2)
        box(top, "Metal2", strap - 0.145, lower_y - 0.76, strap + 0.145, upper_y + 2.76)
        if gate == "VDD":
            vdd_gate = strap
        else:
            low, high = above.spans["T"]
            label(top, "Metal1", gate, (low + high) / 2, upper_y + 2.56)

        # drain strap on Metal4 down to the drain's tracks, clear of the MG strap
        drain_x = (below.left + below.right) / 2
        if abs(drain_x - mg_x) < 1.2:
            drain_x = mg_x + 1.2 if mg_x + 1.5 < below.right else mg_x - 1.2
        stack(top, "Metal1", "Metal4", drain_x - 0.3, lower_y + 2.6, drain_x + 0.3, upper_y - 0.6)
        k = names.index(drain)
        box(top, "Metal4", drain_x - 0.25, track(rows[0].y, k), drain_x + 0.25, upper_y - 0.6)
        for row in rows:
            via(top, "Metal3", drain_x - 0.25, track(row.y, k), drain_x + 0.25, track(row.y, k) + 0.29)
        lower.append(below)
        upper.append(above)
        x = snap(below.right + 0.15 + 1.2)

    # XSE: ENP on the bar above, TAIL on the via strips, SUM on the bar below
    enable_y = upper_y + 4.2
    gates = ["T"] * ENABLE_FINGERS
    strips = ["via" if j % 2 == 0 else "down" for j in range(ENABLE_FINGERS + 1)]
    enable = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, enable_x, enable_y)
    low, high = enable.spans["T"]
    label(top, "Metal1", "ENP", (low + high) / 2, enable_y + 2.56)
    low, high = enable.spans["B"]
    stack(top, "Metal1", "Metal3", low, enable_y - 0.95, high, enable_y - 0.43)

    # SUM on two Metal3 sheets, XSD's bar with the lower halves and the upper halves with
    # XSE's bar, joined at both ends and in the gap east of every column
    for row in lower + upper:
        row.channel("Metal3", west, east)
    box(top, "Metal3", west, disable_y + 2.43, east, lower_y + 1.9)
    box(top, "Metal3", west, upper_y + 0.1, east, enable_y - 0.43)
    for x in (west, east - 1.5):
        box(top, "Metal3", x, lower_y + 1.9, x + 1.5, upper_y + 0.1)
    for row in lower:
        box(top, "Metal3", row.right + 0.25, lower_y + 1.9, row.right + 1.25, upper_y + 0.1)

    # substrate tie across XSE's head, VSS from the mirror's top tie up the east end (LU.b)
    tie_y = enable_y + 3.3
    top.add(gdstk.Reference(wide_tie, (west, tie_y)))
    for y in (ties[1], tie_y):
        stack(top, "Metal1", "Metal2", east + 0.4, y + 0.1, east + 1.2, y + 0.9)
    box(top, "Metal2", east + 0.4, ties[1] + 0.1, east + 1.2, tie_y + 0.9)

    # cross-coupled pair in ABBA units between dummies; XM1 drains up to TANKP and gates on
    # the TANKN bar below, XM2 the other way round
    pair_y = enable_y + 7.0
    order = units("A", "B", PAIR_FINGERS // 2, PAIR_FINGERS // 2)
    gates = ["D", "D"] + [g for unit in order for g in (("B", "B") if unit == "A" else ("T", "T"))] + ["D", "D"]
    strips = ["via"] * 3
    for unit in order:
        strips += ["up" if unit == "A" else "down", "via"]
    strips += ["via"] * 2
    pair = Row(top, kit, "nmos", 2.0, LENGTH, gates, strips, 0.0, pair_y)

    # TAIL on Metal3 over the pair and XSE, joined round the ends of the TANKN bus. Metal2
    # is kept to the source strips, away from the drains.
    for row in (pair, enable):
        row.channel("Metal3", west, east)
    for x in (west, east - 1.5):
        box(top, "Metal3", x, enable_y + 0.1, x + 1.5, pair_y + 1.9)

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

    # reference diode XM4 and the bias copy XM6, XM6B, XM6C west of the rows, IREF on the
    # gate bars; the copy's three devices run in series from PDIODE at the west end to VSS
    copy_width = COPY_FINGERS * (MIRROR_L + 0.38) + 0.3
    diode_width = REFERENCE_FINGERS * (MIRROR_L + 0.38) + 0.3
    x = snap(vss_x[0] - 1.5 - diode_width - 3 * (copy_width + 1.5))
    copies = []
    for _ in range(3):
        gates = ["T"] * COPY_FINGERS
        strips = ["down" if j % 2 == 0 else "via" for j in range(COPY_FINGERS + 1)]
        row = Row(top, kit, "nmos", COPY_W / COPY_FINGERS, MIRROR_L, gates, strips, x, 2.0 - COPY_W / COPY_FINGERS)
        row.channel("Metal2")
        copies.append(row)
        x = snap(row.right + 0.15 + 1.5)
    gates = ["T"] * REFERENCE_FINGERS
    strips = ["down" if j % 2 == 0 else "up" for j in range(REFERENCE_FINGERS + 1)]
    diode = Row(top, kit, "nmos", 2.0, MIRROR_L, gates, strips, x, 0.0)
    box(top, "Metal1", copies[0].spans["T"][0], 2.43, diode.spans["T"][1], 2.69)
    label(top, "Metal1", "IREF", (diode.spans["T"][0] + diode.spans["T"][1]) / 2, 2.56)

    # source bars: XM6 on S1, XM6B on S2, XM6C and XM4 on VSS, each source bar to the
    # drain channel of the next device east on Metal2
    for row in copies + [diode]:
        low, high = row.spans["B"]
        box(top, "Metal1", low, row.y - 1.0, high, row.y - 0.43)
    box(top, "Metal1", copies[2].spans["B"][0], -1.0, vss_x[1], -0.43)
    for first, second in ((copies[0], copies[1]), (copies[1], copies[2])):
        x = second.left - 0.3
        box(top, "Metal2", x - 0.3, -1.0, x + 0.3, second.y + second.width - 0.1)
        high = first.spans["B"][1]
        box(top, "Metal2", high - 0.6, -1.0, x + 0.3, -0.43)
        via(top, "Metal1", high - 0.6, -1.0, high, -0.43)

    # filter resistor XR1 above XM4, IREF at its foot and MG at its head
    resistor_x = snap((diode.spans["T"][0] + diode.spans["T"][1]) / 2 - 0.25)
    resistor_y = 3.5
    top.add(gdstk.Reference(kit("rhigh", w="0.5u", l=um(FILTER_RES_L), b="0"), (resistor_x, resistor_y)))
    box(top, "Metal1", resistor_x + 0.02, 2.43, resistor_x + 0.48, resistor_y - 0.15)
    head = resistor_y + FILTER_RES_L + 0.15

    # filter capacitor XC1: six devices in a column further west, MG on their gate bars and
    # a Metal2 strap east of them, VSS on their source bars and a Metal2 strap west of them
    cap_width = CAP_FINGERS * (CAP_L + 0.38) + 0.3
    cap_east = snap(copies[0].left - 0.15 - 4.0)
    cap_x = snap(cap_east - cap_width)
    mg_strap = (cap_east + 1.0, cap_east + 1.8)
    cap_vss = (cap_x - 2.6, cap_x - 1.8)
    # The bottom substrate tie runs under the copy and the capacitors too, and a tie sits
    # between each pair of capacitors, so that no active area lies 20 um from a tie (LU.b).
    bottom_tie = kit("ptap1", w=um(round(east - cap_vss[0], 3)), l="1u")
    top.add(gdstk.Reference(bottom_tie, (cap_vss[0], ties[0])))
    cap_tie = kit("ptap1", w=um(round(mg_strap[0] - 0.5 - cap_vss[0], 3)), l="1u")
    caps = []
    for index in range(CAP_DEVICES):
        y = -0.5 + index * 24.0
        top.add(gdstk.Reference(cap_tie, (cap_vss[0], y + 21.6)))
        stack(top, "Metal1", "Metal2", cap_vss[0], y + 21.7, cap_vss[1], y + 22.5)
        cap = Row(top, kit, "nmos", 20.0, CAP_L, ["T"] * CAP_FINGERS, ["down"] * (CAP_FINGERS + 1), cap_x, y)
        low, high = cap.spans["T"]
        box(top, "Metal1", high, y + 20.43, mg_strap[1], y + 20.69)
        box(top, "Metal1", mg_strap[0], y + 20.43, mg_strap[1], y + 21.0)
        via(top, "Metal1", mg_strap[0], y + 20.43, mg_strap[1], y + 21.0)
        low, high = cap.spans["B"]
        box(top, "Metal1", cap_vss[0], y - 0.69, low, y - 0.43)
        box(top, "Metal1", cap_vss[0], y - 1.0, cap_vss[1], y - 0.43)
        via(top, "Metal1", cap_vss[0], y - 1.0, cap_vss[1], y - 0.43)
        caps.append(cap)
    box(top, "Metal2", mg_strap[0], caps[0].y + 20.43, mg_strap[1], caps[-1].y + 21.0)
    box(top, "Metal2", cap_vss[0], caps[0].y - 1.0, cap_vss[1], max(caps[-1].y - 0.43, ties[1] + 0.9))

    # MG: the resistor's head to the strap on Metal1, the rows' strap to it on Metal5
    box(top, "Metal1", mg_strap[0], head, resistor_x + 0.48, head + 0.26)
    box(top, "Metal1", mg_strap[0], head - 0.2, mg_strap[1], head + 0.46)
    via(top, "Metal1", mg_strap[0], head - 0.2, mg_strap[1], head + 0.46)
    mg_y = rows[4].y + 2.36
    stack(top, "Metal4", "Metal5", mg_x - 0.3, mg_y, mg_x + 0.3, mg_y + 0.4)
    stack(top, "Metal2", "Metal5", mg_strap[0], mg_y - 0.2, mg_strap[1], mg_y + 0.6)
    box(top, "Metal5", mg_strap[0], mg_y - 0.2, mg_x + 0.3, mg_y + 0.6)

    # VSS from the capacitors' strap to the top tie on Metal3
    y = ties[1]
    stack(top, "Metal2", "Metal3", cap_vss[0], y + 0.1, cap_vss[1], y + 0.9)
    stack(top, "Metal1", "Metal3", vss_x[0], y + 0.1, vss_x[1], y + 0.9)
    box(top, "Metal3", cap_vss[0], y + 0.1, vss_x[1], y + 0.9)

    # bias copy's PMOS pair XM7 and XM8 below the rows in their own well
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

    # PDIODE from XM6's drain channel down to the gates of XM7 and XM8 on Metal3
    x = copies[0].left - 0.3
    gate_y = well_y + width + 0.43
    stack(top, "Metal2", "Metal3", x - 0.3, copies[0].y + 0.1, x + 0.3, copies[0].y + copies[0].width - 0.1)
    box(top, "Metal3", x - 0.3, gate_y, x + 0.3, copies[0].y + 0.5)
    box(top, "Metal3", x - 0.3, gate_y, source.spans["T"][0] + 0.8, gate_y + 0.52)
    stack(top, "Metal1", "Metal3", source.spans["T"][0], gate_y, source.spans["T"][0] + 0.8, gate_y + 0.52)

    # VDD of XMD: its bar west to a Metal4 strap, down to the tap and across on Metal5
    low, high = dump.spans["T"]
    vdd_x = (west - 3.0, west - 2.2)
    box(top, "Metal1", vdd_x[0], dump_y + 2.43, low, dump_y + 2.95)
    stack(top, "Metal1", "Metal4", vdd_x[0], dump_y + 2.43, vdd_x[1], dump_y + 2.95)
    box(top, "Metal4", vdd_x[0], tap_y + 0.1, vdd_x[1], lower_y + 3.3)
    stack(top, "Metal4", "Metal5", vdd_x[0], tap_y + 0.1, vdd_x[1], tap_y + 0.9)
    x = source.right + 0.8
    stack(top, "Metal2", "Metal5", x - 0.3, tap_y + 0.1, x + 0.3, tap_y + 0.9)
    box(top, "Metal5", vdd_x[0], tap_y + 0.1, x + 0.3, tap_y + 0.9)

    # VDD on to the gate strap of the minimum part's switches, between the SUM sheets
    stack(top, "Metal2", "Metal4", vdd_gate - 0.3, lower_y + 2.3, vdd_gate + 0.3, lower_y + 3.3)
    box(top, "Metal4", vdd_x[0], lower_y + 2.3, vdd_gate + 0.3, lower_y + 3.3)

    # VSS port on the west strap
    label(top, "Metal2", "VSS", (vss_x[0] + vss_x[1]) / 2, ties[1] + 0.5)
    return top


# varactor

# sizes, as in cells/varactor.spice
VARACTOR_FINGERS = 155   # XM1, XM2, two-micron fingers
VARACTOR_L = 0.5
SWITCH_PMOS_FINGERS = 2  # XM3, XM4, two-micron fingers
REPLICA_FINGERS = 20     # XM5, two-micron fingers
RESERVOIR_FINGERS = 10   # XM6, per device; five devices each side of the axis, 100 fingers in all
RESERVOIR_L = 10.0
GATE_RES_L = 3.75        # XR1, XR2 (rppd)
BIAS_RES_L = 61          # XR5, XR6 (rhigh), drawn straight
REPLICA_RES_W, REPLICA_RES_L = 1, 72     # XR3 (rppd)
TUNE_RES_W, TUNE_RES_L = 7, 1.1          # XR4 (rppd)
FILTER_CAP = 44          # XC5, XC6
# The kit's deck allows 5625 um2 in one MIM (MIM.g), so XC1 and XC2 (148.44 um square) are
# drawn as four 45.45 x 121.2 um plates each and XC4 (115 um square) as four 50 x 66.125 um
# plates. LVS adds parallel plates up, so the areas compare exactly.
COUPLING_W, COUPLING_L, COUPLING_PLATES = 45.45, 121.2, 4
TUNE_CAP_W, TUNE_CAP_L, TUNE_CAP_PLATES = 50.0, 66.125, 4

# floorplan heights: reservoir rows, bias strip, varactor row, coupling plates
RESERVOIR_Y = [8.0 + 14.0 * k for k in range(5)]
BIAS_Y = 78.5
VARACTOR_Y = 92.0
COUPLING_Y = 96.5
VARACTOR_NORTH = COUPLING_Y + COUPLING_L + 2.9
# TopMetal2 stripes over each coupling plate, 18.6 um wide and 1.55 um in from the plate's edges:
# 5.15 um between the two over a plate and 5.1 um across the 2 um gap between plates (TM2.bR)
COUPLING_STRIPE, STRIPE_INSET = 18.6, 1.55


def varactor_half(library, kit):
    """The TANKP side, left of the axis at x = 0; the TANKN side is its mirror image."""
    cell = library.new_cell("varactor_half")

    # Coupling plates, bottom plates (GATEP) joined on Metal5. TopMetal2 wider than 30 um needs
    # slits (Slt.c), so each top plate gets two stripes, joined above the plates as TANKP. The
    # stripes are wider than 5 um and run 121 um side by side, so TM2.bR asks 5 um between them.
    coupling = kit("cmim", w=um(COUPLING_W), l=um(COUPLING_L))
    north = COUPLING_Y + COUPLING_L
    for plate in range(COUPLING_PLATES):
        right = -3.0 - plate * (COUPLING_W + 2.0)
        cell.add(gdstk.Reference(coupling, (right - COUPLING_W, COUPLING_Y)))
        for left in (right - COUPLING_W + STRIPE_INSET, right - STRIPE_INSET - COUPLING_STRIPE):
            box(cell, "TopMetal2", left, COUPLING_Y, left + COUPLING_STRIPE, VARACTOR_NORTH)
            via(cell, "TopMetal1", left, COUPLING_Y + 0.1, left + COUPLING_STRIPE, north - 0.1)
    outer = -3.0 - COUPLING_PLATES * COUPLING_W - (COUPLING_PLATES - 1) * 2.0
    box(cell, "TopMetal2", outer + STRIPE_INSET, north, -3.0 - STRIPE_INSET, VARACTOR_NORTH)
    box(cell, "Metal5", outer - 0.6, COUPLING_Y - 0.6, -2.4, north + 0.6)

    # varactor row: gates to a bar under the plates, sources and drains to VT below
    y = VARACTOR_Y
    gates, strips = ["T"] * VARACTOR_FINGERS, ["down"] * (VARACTOR_FINGERS + 1)
    row = Row(cell, kit, "nmos", 2.0, VARACTOR_L, gates, strips, -141.5, y)
    low, high = row.spans["T"]
    stack(cell, "Metal1", "Metal5", low, y + 2.43, high, y + 2.95)
    box(cell, "Metal5", -159.7, y + 2.43, high, COUPLING_Y)
    low, high = row.spans["B"]
    for metal in ("Metal1", "Metal2"):
        box(cell, metal, low, y - 1.2, 0.0, y - 0.43)
    via(cell, "Metal1", low, y - 1.2, high, y - 0.43)
    cell.add(gdstk.Reference(kit("ptap1", w=um(140.5), l="1u"), (-141.5, y - 2.7)))

    # XR1 at the outer end, GATEP down to it on Metal5
    cell.add(gdstk.Reference(kit("rppd", w="0.5u", l=um(GATE_RES_L), b="0"), (-159.03, BIAS_Y + 2.0)))
    head = BIAS_Y + 2.0 + GATE_RES_L
    stack(cell, "Metal1", "Metal5", -159.2, head + 0.05, -158.35, head + 0.9)
    box(cell, "Metal5", -159.7, head + 0.05, -158.2, y + 2.95)

    # XR5 along the strip, XP at the outer end and IVB at the axis
    bias = kit("rhigh", w="0.5u", l=um(BIAS_RES_L), b="0")
    cell.add(gdstk.Reference(bias, (-3.5, BIAS_Y), rotation=math.pi / 2))
    end = -3.5 - BIAS_RES_L - 0.28
    box(cell, "Metal1", end - 0.2, BIAS_Y + 0.02, end + 0.2, BIAS_Y + 1.95)
    via(cell, "Metal1", end - 0.2, BIAS_Y + 1.45, end + 0.2, BIAS_Y + 1.95)
    box(cell, "Metal1", -159.0, BIAS_Y + 1.45, -158.6, BIAS_Y + 1.95)
    via(cell, "Metal1", -159.0, BIAS_Y + 1.45, -158.6, BIAS_Y + 1.95)

    # XP on Metal2 from XR1 and XR5 to the reset switch
    xp = (BIAS_Y + 1.45, BIAS_Y + 1.95)
    box(cell, "Metal2", -159.0, xp[0], -2.34, xp[1])

    # reset switch XM3: RESETB bar above, XP below, IVB through Metal2 over the channel
    switch_y = BIAS_Y + 2.5
    gates, strips = ["T"] * SWITCH_PMOS_FINGERS, ["via", "down", "via"]
    switch = Row(cell, kit, "pmos", 2.0, LENGTH, gates, strips, -3.2, switch_y)
    switch.channel("Metal2", -4.2, 0.0)
    strip = switch.strip(1)
    box(cell, "Metal1", strip - 0.2, xp[0], strip + 0.2, switch_y - 0.43)
    via(cell, "Metal1", strip - 0.2, xp[0], strip + 0.2, xp[1])
    low, high = switch.spans["T"]
    box(cell, "Metal1", low, switch_y + 2.43, 0.0, switch_y + 2.95)
    box(cell, "NWell", -3.51, switch_y - 0.31, 0.0, switch_y + 2.31)

    # IVB from the inner end of XR5 up to the channel on Metal3
    stack(cell, "Metal1", "Metal3", -3.75, BIAS_Y - 0.1, -3.05, BIAS_Y + 0.6)
    box(cell, "Metal3", -4.0, BIAS_Y - 0.1, -3.0, switch_y + 1.9)
    via(cell, "Metal2", -4.0, switch_y + 0.1, -3.0, switch_y + 1.9)

    # filter capacitor XC5 at the outer end, top plate up to XP through TopMetal1
    filter_cap = kit("cmim", w=um(FILTER_CAP), l=um(FILTER_CAP))
    cap_top = RESERVOIR_Y[0] + TUNE_CAP_L
    cell.add(gdstk.Reference(filter_cap, (-157.5, cap_top - FILTER_CAP)))
    box(cell, "TopMetal1", -157.1, cap_top - 1.1, -155.2, BIAS_Y - 0.9)
    stack(cell, "Metal2", "TopMetal1", -157.1, cap_top + 1.2, -155.2, BIAS_Y - 0.9)
    box(cell, "Metal2", -157.1, cap_top + 1.2, -155.2, xp[1])

    # decoupling plates XC4 over the reservoir, top plates joined to VT by a TopMetal1 bus
    tune_cap = kit("cmim", w=um(TUNE_CAP_W), l=um(TUNE_CAP_L))
    for plate in range(TUNE_CAP_PLATES // 2):
        right = -1.0 - plate * (TUNE_CAP_W + 2.0)
        cell.add(gdstk.Reference(tune_cap, (right - TUNE_CAP_W, RESERVOIR_Y[0])))
        centre = right - TUNE_CAP_W / 2
        box(cell, "TopMetal1", centre - 2.0, cap_top - 1.1, centre + 2.0, BIAS_Y - 0.8)
    box(cell, "TopMetal1", -80.0, cap_top + 1.5, 0.0, BIAS_Y - 0.8)

    # bottom plates of XC4 and XC5 on one Metal5 sheet, VSS
    box(cell, "Metal5", -110.0, RESERVOIR_Y[0] - 3.0, 0.0, cap_top + 0.6)
    box(cell, "Metal5", -121.5, 40.0, -109.0, 44.0)

    # reservoir XM6: gates (IVB) on bars above each row, sources and drains on VSS below
    for y in RESERVOIR_Y:
        gates, strips = ["T"] * RESERVOIR_FINGERS, ["down"] * (RESERVOIR_FINGERS + 1)
        row = Row(cell, kit, "nmos", RESERVOIR_L, RESERVOIR_L, gates, strips, -110.1, y)
        low, high = row.spans["T"]
        box(cell, "Metal1", low, y + RESERVOIR_L + 0.43, 0.0, y + RESERVOIR_L + 0.95)
        low, high = row.spans["B"]
        box(cell, "Metal1", low, y - 2.67, high, y - 0.43)
        cell.add(gdstk.Reference(kit("ptap1", w=um(103.9), l="1u"), (-110.0, y - 2.7)))
        for x in (-105.0, -85.0, -65.0, -45.0, -25.0, -9.0):
            stack(cell, "Metal1", "Metal5", x, y - 2.6, x + 1.5, y - 1.0)
    return cell


def varactor(library, kit):
    top = library.new_cell("varactor")
    half = varactor_half(library, kit)
    top.add(gdstk.Reference(half), gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    label(top, "TopMetal2", "TANKP", -73.2, VARACTOR_NORTH - 0.5)
    label(top, "TopMetal2", "TANKN", 73.2, VARACTOR_NORTH - 0.5)

    # well tie of the reset switches on the axis
    switch_y = BIAS_Y + 2.5
    top.add(gdstk.Reference(kit("ntap1", w="1u", l="1u"), (-0.5, switch_y + 0.5)))
    label(top, "Metal1", "VDD", 0.0, switch_y + 1.0)
    label(top, "Metal1", "RESETB", 0.0, switch_y + 2.69)

    # substrate ties of the varactor rows to VSS, down the axis on Metal5 to the plate sheet
    tie_y = VARACTOR_Y - 2.7
    box(top, "Metal1", -1.2, tie_y + 0.1, 1.2, tie_y + 0.9)
    stack(top, "Metal1", "Metal5", 2.0, tie_y + 0.05, 4.0, tie_y + 0.95)
    box(top, "Metal5", 2.0, RESERVOIR_Y[0] + TUNE_CAP_L, 4.0, tie_y + 0.95)

    # VT: Metal4 down the axis from the row bus to XR4, up to the TopMetal1 bus on the way
    stack(top, "Metal2", "Metal4", -1.0, VARACTOR_Y - 1.2, 1.0, VARACTOR_Y - 0.43)
    box(top, "Metal4", -1.0, 2.23, 1.0, VARACTOR_Y - 0.43)
    cap_top = RESERVOIR_Y[0] + TUNE_CAP_L
    stack(top, "Metal4", "TopMetal1", -1.2, cap_top + 1.5, 1.2, BIAS_Y - 0.8)

    # IVB: Metal3 down the axis from the reset switches to every reservoir bar and the replica
    box(top, "Metal3", -4.0, 3.43, -3.0, switch_y + 1.9)
    for y in RESERVOIR_Y:
        stack(top, "Metal1", "Metal3", -4.0, y + RESERVOIR_L + 0.43, -3.0, y + RESERVOIR_L + 0.95)

    # replica XM5: gate and drains (IVB) above, sources (SOURCE) below
    y = 1.0
    gates = ["T"] * REPLICA_FINGERS
    strips = ["down" if j % 2 == 0 else "up" for j in range(REPLICA_FINGERS + 1)]
    replica = Row(top, kit, "nmos", 2.0, VARACTOR_L, gates, strips, -24.5, y)
    low, high = replica.spans["T"]
    box(top, "Metal1", low, y + 2.43, -3.0, y + 2.95)
    stack(top, "Metal1", "Metal3", -4.0, y + 2.43, -3.0, y + 2.95)
    label(top, "Metal1", "IVB", -15.0, y + 2.69)
    low, high = replica.spans["B"]
    box(top, "Metal1", low, -0.2, high, y - 0.43)
    via(top, "Metal1", low, -0.2, high, 0.3)

    # XR3 from SOURCE along the foot to VSS at the first reservoir row
    source = kit("rppd", w=um(REPLICA_RES_W), l=um(REPLICA_RES_L), b="0")
    top.add(gdstk.Reference(source, (9.0, 2.5), rotation=-math.pi / 2))
    box(top, "Metal2", low, -0.2, 8.95, 0.3)
    box(top, "Metal1", 8.5, -0.2, 8.95, 2.48)
    via(top, "Metal1", 8.5, -0.2, 8.95, 0.3)
    box(top, "Metal1", 81.0, 1.52, 81.6, RESERVOIR_Y[0] - 2.0)
    label(top, "Metal1", "VSS", 81.3, RESERVOIR_Y[0] - 2.3)

    # XR4 from the VTUNE pin at the foot to VT
    tune = kit("rppd", w=um(TUNE_RES_W), l=um(TUNE_RES_L), b="0")
    top.add(gdstk.Reference(tune, (-0.5, 1.0)))
    stack(top, "Metal1", "Metal4", -0.45, 2.23, 1.0, 2.9)
    box(top, "Metal1", 2.0, -1.0, 4.0, 0.87)
    label(top, "Metal1", "VTUNE", 3.0, -0.7)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=["bank", "core", "varactor"], help="blocks to draw")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)
    for name in arguments.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        kit = Kit(library)
        {"bank": bank, "core": core, "varactor": varactor}[name](library, kit)
        path = os.path.join(arguments.output, f"{name}.gds")
        library.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
