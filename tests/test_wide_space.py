"""Space beside wide TopMetal2 lines (TM2.bR) in the drawn blocks and on shapes drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as klayout_db
import pytest

from nartune import wide_space

ROOT = Path(__file__).parent.parent
RULE = (5.0, 5.0, 50.0)      # the kit's TM2_bR, TM2_bR_w and TM2_bR_cr at the time of writing


def region(*boxes):
    """A merged region of boxes given in um, at 1 nm database units."""
    shapes = klayout_db.Region()
    for x0, y0, x1, y1 in boxes:
        shapes.insert(klayout_db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    shapes.merge()
    return shapes


def found(*boxes):
    return wide_space.violations(region(*boxes), 0.001, *RULE)


def test_kit_values_are_read():
    assert wide_space.kit_rule() == RULE


def test_notch_between_joined_stripes_is_found():
    # two 21 um stripes 3 um apart over 120 um, joined by a bar at the top: one shape
    hits = found((0, 0, 21, 123), (24, 0, 45, 123), (0, 120, 45, 123))
    assert len(hits) == 1
    assert hits[0][2] == pytest.approx(3.0)
    assert hits[0][0] == pytest.approx(22.5)


def test_space_between_separate_wide_lines_is_found():
    assert len(found((0, 0, 21, 120), (24, 0, 45, 120))) == 1


def test_wide_line_beside_a_narrow_one_is_found():
    assert len(found((0, 0, 21, 120), (24, 0, 27, 120))) == 1


def test_five_um_gap_passes():
    assert found((0, 0, 21, 120), (26, 0, 47, 120)) == []


def test_short_run_passes():
    assert found((0, 0, 21, 50), (24, 0, 45, 50)) == []


def test_narrow_lines_pass():
    assert found((0, 0, 4, 120), (7, 0, 11, 120)) == []


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(ROOT / "layout" / "vco_core.py"), "--output", str(folder)],
                   check=True, capture_output=True)
    return folder


@pytest.mark.parametrize("cell", ["core", "bank", "varactor"])
def test_drawn_blocks_keep_the_space(drawn, cell):
    assert wide_space.check_layout(drawn / f"{cell}.gds", cell, wide_space.kit_rule()) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(wide_space.RuleError, match="no layout"):
        wide_space.check_layout(tmp_path / "varactor.gds", "varactor", RULE)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "varactor.gds"
    path.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(wide_space.RuleError, match="can't be read"):
        wide_space.check_layout(path, "varactor", RULE)


def test_unknown_cell_fails(drawn):
    with pytest.raises(wide_space.RuleError, match="no cell 'absent'"):
        wide_space.check_layout(drawn / "varactor.gds", "absent", RULE)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(wide_space.RuleError, match="no kit rule file"):
        wide_space.kit_rule()
    assert wide_space.main([str(ROOT / "build" / "layout" / "varactor.gds")]) == 1
