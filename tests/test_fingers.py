import pytest

from nartune import fingers


NETLIST = """.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u
X1 B G A VSS sg13_lv_nmos ad=0.7p pd=4u as=0.38p ps=2.38u w=2u l=0.13u
X2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.5u
C0 A B 2e-15
C1 A VSS 5e-17
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_flipped_finger_joins_with_areas_per_net():
    merged, count, groups = fingers.merge(NETLIST.splitlines(keepends=True))
    assert (count, groups) == (3, 2)
    first = devices(merged)[0]
    assert first[:6] == ["X0", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    params = dict(token.split("=") for token in first[6:])
    assert params["ng"] == "2"
    assert fingers.value(params["w"]) == pytest.approx(4e-6)
    # drain A gets X0's drain and X1's source, source B the other two
    assert fingers.value(params["ad"]) == pytest.approx(0.76e-12)
    assert fingers.value(params["as"]) == pytest.approx(1.2e-12)
    assert fingers.value(params["pd"]) == pytest.approx(4.76e-6)
    assert fingers.value(params["ps"]) == pytest.approx(7e-6)


def test_other_length_stays_apart():
    merged, _, _ = fingers.merge(NETLIST.splitlines(keepends=True))
    lengths = [dict(t.split("=") for t in d[6:])["l"] for d in devices(merged)]
    assert lengths == ["0.13u", "0.5u"]


def test_small_capacitors_dropped():
    kept, dropped, fraction = fingers.prune(NETLIST.splitlines(keepends=True), 1e-16)
    assert dropped == 1
    assert fraction == pytest.approx(0.05e-15 / 2.05e-15)
    assert any(line.startswith("C0") for line in kept)


def test_garbled_device_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 A G B VSS sg13_lv_nmos w=2u l=0.13u\n"])
    with pytest.raises(fingers.NetlistError):
        fingers.value("2x")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        fingers.main([str(tmp_path / "none.spice"), "--output", str(tmp_path / "out.spice")])
