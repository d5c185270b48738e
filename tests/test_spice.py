import tomllib

import pytest

from nartune import spice

DIVIDER = """Resistor divider
V1 in 0 1.2
R1 in mid 1k
R2 mid 0 3k
.control
op
let half = v(mid)
echo mid_v = $&half
.endc
.end
"""

PROBE = """NMOS probe at a corner
VDD vdd 0 {vdd}
VG g 0 0.6
XM1 vdd g 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
.control
op
let drain = -i(VDD)
echo id_a = $&drain
let supply = v(vdd)
echo vdd_v = $&supply
print @n.xm1.nsg13_lv_nmos[gm]
.endc
.end
"""


def plain(text, **options):
    return spice.Deck(text=text, corner=None, kit=None, **options)


# plain decks

def test_plain_deck_figure(tmp_path):
    result = spice.run_deck(plain(DIVIDER, figures=("mid_v",)), tmp_path / "run")
    assert result.figures["mid_v"] == pytest.approx(0.9, rel=1e-9)
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_parse_figures():
    log = "noise line\nmid_v = 0.9\n@n.xm1.nsg13_lv_nmos[gm] = 2.57e-03\nbad = failed\n  f_ghz =  2.41  \n"
    assert spice.parse_figures(log) == {"mid_v": 0.9, "@n.xm1.nsg13_lv_nmos[gm]": 2.57e-3, "f_ghz": 2.41}


def test_missing_figure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure f_ghz"):
        spice.run_deck(plain(DIVIDER, figures=("mid_v", "f_ghz")), tmp_path / "run")


def test_ngspice_error_raises(tmp_path):
    deck = "Broken deck\nR1 a 0 1k\nX1 a b nosuchcell\n.control\nop\necho x = 1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="nosuchcell|exited"):
        spice.run_deck(plain(deck, figures=("x",)), tmp_path / "run")


def test_failed_measure_raises(tmp_path):
    deck = ("Failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n"
            "meas tran late find v(a) at=20n\necho x = 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run_deck(plain(deck, figures=("x",)), tmp_path / "run")


def test_time_out_raises(tmp_path):
    deck = ("Endless loop\nR1 a 0 1k\n.control\nlet i = 0\nwhile i < 1e12\nlet i = i + 1\nend\n"
            "echo x = 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run_deck(plain(deck, figures=("x",), timeout=1.0), tmp_path / "run")


def test_non_empty_folder_raises(tmp_path):
    (tmp_path / "old.txt").write_text("left over")
    with pytest.raises(ValueError, match="not empty"):
        spice.run_deck(plain(DIVIDER), tmp_path)


# corners and kit

def test_corners_come_from_limits():
    with open(spice.LIMITS, "rb") as handle:
        locked = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    corners = spice.load_corners()
    assert set(corners) == set(locked) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    for name, entry in locked.items():
        header = spice.corner_header(name)
        assert f".temp {entry['temp']:g}\n" in header
        assert f".param vdd={entry['vdd']:g}\n" in header
        assert f".param vddd={entry['params']['vddd']:g}\n" in header
        assert f"cornerMOSlv.lib mos_{entry['process']}\n" in header
        assert f"cornerRES.lib res_{entry.get('res', 'typ')}\n" in header
        assert f"cornerCAP.lib cap_{entry.get('cap', 'typ')}\n" in header
        assert f"cornerHBT.lib hbt_{entry.get('hbt', 'typ')}\n" in header


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="unknown corner"):
        spice.corner_header("tt_hot")


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        spice.run_deck(spice.Deck(text=PROBE, corner="tt", kit="nokit"), tmp_path / "run")


def test_corner_needs_kit():
    with pytest.raises(ValueError, match="needs a kit"):
        spice.run_deck(spice.Deck(text=DIVIDER, corner="tt", kit=None))


def test_kit_corners_order_drive(tmp_path):
    decks = [spice.Deck(text=PROBE, corner=name, figures=("id_a", "vdd_v"), name=name, timeout=60)
             for name in ("ss_cold", "tt", "ff_cold")]
    results = spice.run_decks(decks, workers=2, folder=tmp_path)
    currents = [result.figures["id_a"] for result in results]
    assert [result.figures["vdd_v"] for result in results] == [1.08, 1.2, 1.32]
    assert 0 < currents[0] < currents[1] < currents[2]
    assert "@n.xm1.nsg13_lv_nmos[gm]" in results[1].figures


# parallel runs

def test_parallel_runs_keep_order(tmp_path):
    decks = [plain(DIVIDER.replace("R2 mid 0 3k", f"R2 mid 0 {ohms}"), figures=("mid_v",), name=f"r{ohms}")
             for ohms in (1000, 3000, 5000, 11000)]
    results = spice.run_decks(decks, workers=2, folder=tmp_path)
    expected = [1.2 * ohms / (1000 + ohms) for ohms in (1000, 3000, 5000, 11000)]
    assert [result.figures["mid_v"] for result in results] == pytest.approx(expected, rel=1e-9)


def test_parallel_failure_is_returned_or_raised(tmp_path):
    decks = [plain(DIVIDER, figures=("mid_v",)), plain(DIVIDER, figures=("nothing",))]
    outcomes = spice.run_decks(decks, workers=2, folder=tmp_path / "returned", errors="return")
    assert outcomes[0].figures["mid_v"] == pytest.approx(0.9)
    assert isinstance(outcomes[1], spice.SpiceError)

    with pytest.raises(spice.SpiceError, match="1 of 2 runs failed"):
        spice.run_decks(decks, workers=2, folder=tmp_path / "raised")
