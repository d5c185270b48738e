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
