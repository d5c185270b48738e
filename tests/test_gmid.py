import numpy as np
import pytest

from nartune import gmid, spice


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    made = {}
    for device in gmid.DEVICES:
        table = gmid.make_table(device, "tt", folder=folder / device)
        path = folder / f"{device}_tt.csv"
        gmid.write_table(table, path)
        made[device] = gmid.read_table(path)
    return made


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_table_is_sane(tables, device):
    table = tables[device]
    for length in gmid.LENGTHS:
        rows = np.isclose(table["length_um"], length)
        vgs = table["vgs"][rows]
        ratio = table["gm_id"][rows]
        current = table["ids"][rows]
        peak = int(np.argmax(ratio))

        # weak inversion near 1 / (n kT/q), strong inversion well below it
        assert 15 < ratio[peak] < 40
        assert 2 < np.interp(0.6, vgs, ratio) < 15
        assert vgs[peak] < 0.35

        # current rises and gm/ID falls with VGS above the peak
        assert np.all(np.diff(current) > 0)
        assert np.all(np.diff(ratio[peak:]) < 0)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_longer_devices_carry_less(tables, device):
    # Compared at full VGS because the NMOS halo gives a reverse short-channel effect,
    # and at 0.6 V its 0.13 um device carries less than the 0.25 um one.
    table = tables[device]
    at_full = [np.interp(1.2, table["vgs"][rows], table["id_per_um"][rows])
               for rows in (np.isclose(table["length_um"], length) for length in gmid.LENGTHS)]
    assert np.all(np.diff(at_full) < 0)


def test_width_lookup_carries_the_current(tables, tmp_path):
    # size for 2.5 mA at gm/ID 10 and check the device in ngspice at the table's VGS
    table = tables["sg13_lv_nmos"]
    width = gmid.width_for(table, 0.13, 2.5e-3, 10.0)
    rows = np.isclose(table["length_um"], 0.13)
    above = slice(int(np.argmax(table["gm_id"][rows])), None)
    vgs = np.interp(10.0, table["gm_id"][rows][above][::-1], table["vgs"][rows][above][::-1])

    fingers = max(2, round(width / 2.5))
    deck = (f"Sized device check\nVD d 0 0.6\nVG g 0 {vgs:.5f}\n"
            f"XM1 d g 0 0 sg13_lv_nmos w={width:.4f}u l=0.13u ng={fingers}\n"
            ".control\nop\nlet drain = -i(VD)\necho id_a = $&drain\n.endc\n.end\n")
    result = spice.run_deck(spice.Deck(text=deck, corner="tt", figures=("id_a",)), tmp_path / "run")
    assert result.figures["id_a"] == pytest.approx(2.5e-3, rel=0.03)


def test_width_lookup_outside_table_raises(tables):
    with pytest.raises(ValueError, match="no rows at l=0.15u"):
        gmid.width_for(tables["sg13_lv_nmos"], 0.15, 1e-3, 10.0)
    with pytest.raises(ValueError, match="outside"):
        gmid.width_for(tables["sg13_lv_nmos"], 0.13, 1e-3, 60.0)


def test_bad_table_files_raise(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        gmid.read_table(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(",".join(gmid.COLUMNS) + "\n0.13,0.5,x,1,1,1,1,1,1\n")
    with pytest.raises(ValueError, match="not numeric"):
        gmid.read_table(garbled)


def test_unknown_device_raises():
    with pytest.raises(ValueError, match="unknown device"):
        gmid.sweep_deck("sg13_hv_nmos")
