import math
import struct
from pathlib import Path

import numpy as np
import pytest

from nartune import spice, stress

CASES = Path(__file__).parent / "cases"

NMOS = stress.Device("xdut.xcore.xm1", "sg13g2_lv_nmos_psp", "tankp", "tankn", "tail")
PMOS = stress.Device("xdut.xbuf.xm4", "sg13g2_lv_pmos_psp", "out", "in", "vdd")


def write_raw(path, names, table, flags="real"):
    header = (f"Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in table)
    Path(path).write_bytes(header.encode() + b"Binary:\n" + body)


# terminal voltages

def test_peak_gate_source_both_signs():
    time = np.linspace(0, 1e-9, 601)
    gate = 0.6 + 0.9 * np.sin(2 * math.pi * 2e9 * time)
    waves = {"tankp": np.full_like(time, 1.2), "tankn": gate, "tail": np.full_like(time, 0.3)}
    result, = stress.device_stress([NMOS], waves)

    # gate runs from -0.3 to 1.5 V against a 0.3 V source: 1.2 V above and 0.6 V below
    assert result.vgs == pytest.approx(1.2, abs=1e-6)
    assert result.vgd == pytest.approx(1.5, abs=1e-6)
    assert result.vds == pytest.approx(0.9, abs=1e-9)

    waves["tail"] = np.full_like(time, 1.8)
    result, = stress.device_stress([NMOS], waves)
    assert result.vgs == pytest.approx(2.1, abs=1e-6)


def test_ground_node_reads_zero():
    device = stress.Device("xdut.xm9", "sg13g2_lv_nmos_psp", "d", "g", "0")
    waves = {"d": np.array([0.2, 1.7, 0.4]), "g": np.array([-0.5, 0.0, 1.1])}
    result, = stress.device_stress([device], waves)
    assert (result.vgs, result.vgd, result.vds) == pytest.approx((1.1, 1.7, 1.7))


def test_worst_in_both_orders():
    small = stress.Stress(NMOS, 1.1, 1.2, 0.9)
    large = stress.Stress(PMOS, 0.7, 1.65, 1.0)
    assert stress.worst_of([small, large]).device is PMOS
    assert stress.worst_of([large, small]).device is PMOS


def test_merge_keeps_largest_of_each_run_in_both_orders():
    first = {"code 0, 0.3 V": [stress.Stress(NMOS, 1.0, 1.5, 0.8)]}
    second = {"code 0, 0.9 V": [stress.Stress(NMOS, 1.3, 1.2, 0.7)]}
    for runs in ({**first, **second}, {**second, **first}):
        merged, = stress.merge(runs)
        assert (merged.vgs, merged.vgd, merged.vds) == (1.3, 1.5, 0.8)
        assert merged.case == "code 0, 0.3 V"


def test_missing_node_raises():
    with pytest.raises(stress.StressError, match="no waveform for node tail"):
        stress.device_stress([NMOS], {"tankp": np.zeros(3), "tankn": np.zeros(3)})


def test_ragged_waveforms_raise():
    waves = {"tankp": np.zeros(4), "tankn": np.zeros(3), "tail": np.zeros(4)}
    with pytest.raises(stress.StressError, match="has 3 points, expected 4"):
        stress.device_stress([NMOS], waves)


# flattened netlist

def test_listing_devices():
    devices = stress.parse_listing((CASES / "stress_listing.log").read_text())
    assert devices == [
        stress.Device("xdut.xfront.xtank.xcore.xm1", "sg13g2_lv_nmos_psp",
                      "tankp", "tankn", "xdut.xfront.xtank.xcore.tail"),
        stress.Device("xdut.xfront.xtank.xbuf.x1.xm4", "sg13g2_lv_pmos_psp",
                      "xdut.xfront.xtank.xbuf.x1.inv", "xdut.xfront.xtank.xbuf.x1.restore", "vdd"),
    ]


def test_listing_warning_inside_a_device_line():
    line = ("  424 : n.xdut.xbank.x259.nsg13_lv_pmos xdut.xbank.vmid xdut.b0 xdut.xbank.bias0 vdd "
            "xdut.xbank.x259:sg13g2_lv_pmos_psp w=1e-06\n")
    log = line[:40] + stress.LISTING_WARNING + line[40:]
    device, = stress.parse_listing(log)
    assert device == stress.Device("xdut.xbank.x259", "sg13g2_lv_pmos_psp", "xdut.xbank.vmid", "xdut.b0",
                                   "xdut.xbank.bias0")


def test_listing_without_devices_raises():
    with pytest.raises(stress.StressError, match="no MOS device"):
        stress.parse_listing("   12 : r1 a b 1k\n   13 : .end\n")


def test_garbled_listing_raises():
    with pytest.raises(stress.StressError, match="fewer than three terminals"):
        stress.parse_listing("   40 : n.xdut.xm1.nsg13_lv_nmos tankp xdut.xm1:sg13g2_lv_nmos_psp w=1e-06\n")


# raw files

def test_raw_from_ngspice(tmp_path):
    deck = ("Sine for the raw reader\nV1 a 0 sin(0.2 0.9 1e9)\nR1 a 0 1k\n.control\nset filetype=binary\n"
            "tran 10p 3n 1n 10p\nwrite wave.raw v(a)\necho done = 1\n.endc\n.end\n")
    result = spice.run_deck(spice.Deck(text=deck, corner=None, kit=None, figures=("done",)), tmp_path / "run")
    waves = stress.read_raw(result.folder / "wave.raw")
    assert waves["time"][0] == pytest.approx(1e-9, abs=10e-12)
    assert np.max(waves["a"]) == pytest.approx(1.1, abs=2e-3)
    assert np.min(waves["a"]) == pytest.approx(-0.7, abs=2e-3)


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "w.raw", ["time", "v(tankp)", "tankn"], [[0, 1.2, 1.0], [1e-12, 1.9, 0.5]])
    waves = stress.read_raw(tmp_path / "w.raw")
    assert list(waves["tankp"]) == [1.2, 1.9]
    assert list(waves["tankn"]) == [1.0, 0.5]


def test_truncated_raw_raises(tmp_path):
    write_raw(tmp_path / "w.raw", ["time", "a"], [[0, 1.0], [1e-12, 2.0]])
    data = (tmp_path / "w.raw").read_bytes()
    (tmp_path / "w.raw").write_bytes(data[:-4])
    with pytest.raises(stress.StressError, match="truncated"):
        stress.read_raw(tmp_path / "w.raw")


def test_missing_raw_raises(tmp_path):
    with pytest.raises(stress.StressError, match="not found"):
        stress.read_raw(tmp_path / "absent.raw")


def test_text_file_raises(tmp_path):
    (tmp_path / "w.raw").write_text("time a\n0 1\n")
    with pytest.raises(stress.StressError, match="not a binary raw"):
        stress.read_raw(tmp_path / "w.raw")


def test_complex_raw_raises(tmp_path):
    write_raw(tmp_path / "w.raw", ["frequency", "a"], [[1.0, 0.0]], flags="complex")
    with pytest.raises(stress.StressError, match="complex"):
        stress.read_raw(tmp_path / "w.raw")


# kit limits and settling

def test_kit_thin_oxide_limit():
    limits = stress.kit_limits(spice.kit_folder("ihp-sg13g2") / "models")
    assert limits["sg13g2_lv_nmos_psp"] == {"VGS_MAX": 1.6, "VGD_MAX": 1.6, "VDS_MAX": 1.6}
    assert stress.limit_of(PMOS, limits) == 1.6


def test_model_card_without_limit_raises(tmp_path):
    (tmp_path / "dev_parm.lib").write_text(".model thin psp103va type = +1\n+ VGS_MAX = 1.6 VGD_MAX = 1.6\n")
    with pytest.raises(stress.StressError, match="thin has no VDS_MAX"):
        stress.kit_limits(tmp_path)


def test_unknown_model_raises():
    with pytest.raises(stress.StressError, match="no voltage limit for model nokit_nmos"):
        stress.limit_of(stress.Device("xdut.xm1", "nokit_nmos", "d", "g", "s"), {})


def test_settling():
    time = np.linspace(0, 40e-9, 8001)
    steady = 1.5 * np.sin(2 * math.pi * 2.4e9 * time)
    assert stress.settled(time, steady)[2]
    growing = steady * (1 + time / 40e-9 * 0.1)
    first, second, ok = stress.settled(time, growing)
    assert not ok and second > first


# cell netlists

def write_config(root, cells, extra=""):
    (root / "cells").mkdir(exist_ok=True)
    for cell in cells:
        (root / "cells" / f"{cell}.spice").write_text(f".subckt {cell} A B\n.ends\n")
    listed = ", ".join(f'"{cell}"' for cell in cells)
    config = root / "nartune.toml"
    config.write_text(f'[library]\ncells = [{listed}]\nschematic = "cells/{{cell}}.spice"\n{extra}')
    return config


DRAWN_CORE = '[[cell]]\nname = "core"\nextracted = "build/merged/core.spice"\n'


def test_extracted_netlist_takes_the_place_of_the_schematic(tmp_path):
    config = write_config(tmp_path, ["coil", "core"], DRAWN_CORE)
    (tmp_path / "build" / "merged").mkdir(parents=True)
    (tmp_path / "build" / "merged" / "core.spice").write_text(".subckt core A B\n.ends core\n")

    coil, core = stress.cells_of(config, root=tmp_path)
    assert (coil.path, coil.drawn) == (tmp_path / "cells" / "coil.spice", False)
    assert (core.path, core.drawn) == (tmp_path / "build" / "merged" / "core.spice", True)

    _, core = stress.cells_of(config, schematic=True, root=tmp_path)
    assert (core.path, core.drawn) == (tmp_path / "cells" / "core.spice", False)


def test_missing_extracted_netlist_raises(tmp_path):
    config = write_config(tmp_path, ["coil", "core"], DRAWN_CORE)
    with pytest.raises(stress.StressError, match=r"cell core: extracted netlist .*core.spice not found; run make extracted"):
        stress.cells_of(config, root=tmp_path)


def test_included_file_adds_cells(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "core.spice").write_text(".subckt core A B\n.ends\n")
    (tmp_path / "drawn.toml").write_text('[[cell]]\nname = "core"\nextracted = "build/core.spice"\n')
    config = write_config(tmp_path, ["core"])
    config.write_text('include = "drawn.toml"\n' + config.read_text())
    core, = stress.cells_of(config, root=tmp_path)
    assert core.drawn and core.path == tmp_path / "build" / "core.spice"


def test_project_schematics():
    cells = stress.cells_of(schematic=True)
    assert "core" in [cell.name for cell in cells]
    assert not any(cell.drawn for cell in cells)


# devices of the drawn blocks

TOP = """* top
.include cells/top.spice
XDUT tankp tankn vdd 0 top
"""

TOP_CELL = """.subckt top TANKP TANKN VDD VSS
XCORE TANKP TANKN VDD VSS core   ; drawn
XBUF TANKP TANKN
+ VDD VSS buffer
.ends
.subckt buffer INP INN VDD VSS
XM4 OUT INP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends
"""

EXTRACTED_CORE = """* core, extracted by Magic
.subckt core TANKP TANKN VDD VSS
X23 TANKN TANKP tail VSS sg13_lv_nmos ad=30.4p pd=190.4u as=30.4p ps=190.4u w=160u l=0.13u ng=80
Cw16 TANKN TANKP 1.5e-14
.ends core
"""

LISTING = """\
  286 : n.xdut.xcore.x23.nsg13_lv_nmos tankn tankp xdut.xcore.tail 0 xdut.xcore.x23:sg13g2_lv_nmos_psp w=1.6e-04
  290 : n.xdut.xbuf.xm4.nsg13_lv_pmos xdut.xbuf.out tankp vdd vdd xdut.xbuf.xm4:sg13g2_lv_pmos_psp w=4e-06
"""


def instances_with_extracted_core(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(TOP_CELL)
    (tmp_path / "dut.inc").write_text(TOP)
    (tmp_path / "core.spice").write_text(EXTRACTED_CORE)
    return stress.netlist_instances([tmp_path / "dut.inc", tmp_path / "core.spice"], root=tmp_path)


def placed_devices(tmp_path):
    return stress.place(stress.parse_listing(LISTING), instances_with_extracted_core(tmp_path), {"core"})


def test_extracted_device_named_by_block_and_nets(tmp_path):
    core, buffer = placed_devices(tmp_path)
    assert (core.block, core.local, core.nets, core.drawn) == ("core", "X23", ("TANKN", "TANKP", "tail"), True)
    assert core.label == "core X23 (d TANKN, g TANKP, s tail)"

    # a schematic device keeps its own name
    assert (buffer.block, buffer.nets, buffer.drawn) == ("buffer", ("OUT", "INP", "VDD"), False)
    assert buffer.label == "xdut.xbuf.xm4"


def test_device_missing_from_the_listing_raises(tmp_path):
    found = instances_with_extracted_core(tmp_path)
    devices = stress.parse_listing(LISTING.splitlines()[1])
    with pytest.raises(stress.StressError, match="1 MOS devices missing .* first xdut.xcore.x23"):
        stress.place(devices, found, {"core"})


def test_device_outside_the_known_cells_keeps_its_name():
    device = stress.Device("xdut.xd0.xm1", "sg13g2_lv_nmos_psp", "a", "b", "0")
    placed, = stress.place([device], {"": []}, {"core"})
    assert placed == device and placed.label == "xdut.xd0.xm1"


def test_instances_join_continuation_lines():
    found = stress.instances(TOP_CELL)
    assert [(call.name, call.cell, call.nodes) for call in found["top"]] == [
        ("XCORE", "core", ("TANKP", "TANKN", "VDD", "VSS")),
        ("XBUF", "buffer", ("TANKP", "TANKN", "VDD", "VSS")),
    ]
    assert found["buffer"][0].cell == "sg13_lv_pmos"


def test_table_lists_worst_first_by_label(tmp_path):
    core, buffer = placed_devices(tmp_path)
    limits = {"sg13g2_lv_nmos_psp": {"VGS_MAX": 1.6, "VGD_MAX": 1.6, "VDS_MAX": 1.6},
              "sg13g2_lv_pmos_psp": {"VGS_MAX": 1.6, "VGD_MAX": 1.6, "VDS_MAX": 1.6}}
    text = stress.table([stress.Stress(buffer, 1.2, 1.3, 1.1, "code 15, 0.3 V"),
                         stress.Stress(core, 1.655, 1.641, 1.655, "code 0, 0.9 V")], limits)
    header, first, second = text.splitlines()
    assert first.startswith("core X23 (d TANKN, g TANKP, s tail)")
    assert first.endswith("code 0, 0.9 V  over")
    assert second.startswith("xdut.xbuf.xm4") and not second.endswith("over")


def test_codes_held_reads_the_last_sample_least_significant_first():
    waves = {"tail0": np.array([0.0, 1.2]), "tail1": np.array([1.2, 0.0]), "tail2": np.array([0.0, 1.2]),
             "tail3": np.array([0.0, 0.0]), "tail4": np.array([1.2, 1.2])}
    assert stress.codes_held(waves, [f"tail{bit}" for bit in range(5)], 0.6) == 0b10101


def test_codes_held_refuses_a_missing_pin():
    with pytest.raises(stress.StressError, match="tail4"):
        stress.codes_held({"tail0": np.array([0.0])}, ["tail0", "tail4"], 0.6)


def test_search_deck_runs_the_logic_from_the_reset_state():
    text = stress.search_deck("* header\n", "/cells.spice")
    assert "nartune_cal_cosim.so" in text
    assert "VEN en_src 0 pwl(0 0 2n 0 2.1n {vdd})" in text
    assert f"tran {stress.STEP_PS * 1e-12:.4g} {stress.SEARCH_NS * 1e-9:.4g} 0 " in text
