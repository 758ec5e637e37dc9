# ---------------------------------------------------------------------------
# test_pga_gain.py  known answers for the PGA gain bench's readers
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pga_gain  # noqa: E402

NETLIST = (ROOT / "tests/cases/pga_extracted.spice").read_text()


def test_coupling_sums_both_output_nets_in_either_order():
    # 0.25 fF to out, 34.5 fF and 0.1 fF (continued line) to fb, MIM units left out
    assert pga_gain.coupling_ff(NETLIST, "pga", "vg", ("out", "fb")) == pytest.approx(34.85)


def test_coupling_to_one_net_alone():
    assert pga_gain.coupling_ff(NETLIST, "pga", "vg", ("out",)) == pytest.approx(0.25)
    assert pga_gain.coupling_ff(NETLIST, "pga", "vg", ("fb",)) == pytest.approx(34.6)


def test_vg_out_takes_off_two_units_of_the_cin_share():
    # 136 fF over eight Cin units is 17 fF a unit, so 34.85 - 2 x 17
    excess, total, unit = pga_gain.vg_out_ff(NETLIST)
    assert (excess, total, unit) == pytest.approx((0.85, 34.85, 17.0))


def test_vg_out_without_cintop_fails():
    with pytest.raises(pga_gain.BenchError):
        pga_gain.vg_out_ff(NETLIST.replace("cintop", "vg"))


def test_coupling_is_symmetric_in_the_nets():
    forward = pga_gain.coupling_ff(NETLIST, "pga", "vg", ("shs",))
    backward = pga_gain.coupling_ff(NETLIST, "pga", "shs", ("vg",))
    assert forward == backward == pytest.approx(0.07)


def test_missing_net_fails():
    with pytest.raises(pga_gain.BenchError):
        pga_gain.coupling_ff(NETLIST, "pga", "vg", ("outx",))


def test_missing_cell_fails():
    with pytest.raises(pga_gain.BenchError):
        pga_gain.coupling_ff(NETLIST, "ota", "vg", ("out",))


def test_garbled_capacitor_fails():
    with pytest.raises(pga_gain.BenchError):
        pga_gain.coupling_ff(NETLIST.replace("0.25f", "0.25q"), "pga", "vg", ("out",))


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12), ("4meg", 4e6), ("0.5", 0.5),
])
def test_spice_values(text, value):
    assert pga_gain.spice_value(text) == pytest.approx(value)


def test_figures_read_and_missing_fails():
    log = "noise\nx4_error_pct = -0.125\nx4_swing_v = 0.2495\n"
    assert pga_gain.figures(log) == {"x4_error_pct": -0.125, "x4_swing_v": 0.2495}
    with pytest.raises(pga_gain.BenchError):
        pga_gain.figures("x4_error_pct = -0.125\n")
    with pytest.raises(pga_gain.BenchError):
        pga_gain.figures("x4_error_pct = nope\nx4_swing_v = 0.25\n")


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pga_gain.main() == 1


def test_main_with_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert pga_gain.main() == 1


def test_deck_reads_bias_unless_told_not_to():
    with_bias = pga_gain.deck_text("h.spice", "n.spice")
    assert f".include {pga_gain.BIAS}" in with_bias
    without = pga_gain.deck_text("h.spice", "n.spice", bias=None)
    assert ".include" in without and str(pga_gain.BIAS) not in without


def test_deck_drives_clocks_from_line_drivers():
    deck = pga_gain.deck_text("h.spice", "n.spice")
    assert f".include {pga_gain.DRIVERS}" in deck
    assert "xdshs  pshs  shs   vdd 0 fastline" in deck and "rshs" not in deck
    assert "vpshs  pshs  0 pulse(0 {vdd} 750n" in deck


def test_deck_ranges_set_gain_pin_and_nominal():
    x4 = pga_gain.deck_text("h.spice", "n.spice", range_name="x4")
    x1 = pga_gain.deck_text("h.spice", "n.spice", range_name="x1")
    assert "vpgain pgain 0 0" in x4 and "/ 4 - 1)" in x4 and 'echo "x4_dark_v' in x4
    assert "vpgain pgain 0 {vdd}" in x1 and "/ 1 - 1)" in x1 and 'echo "x1_step_v' in x1
    with pytest.raises(pga_gain.BenchError):
        pga_gain.deck_text("h.spice", "n.spice", range_name="x2")
