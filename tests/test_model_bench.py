# ---------------------------------------------------------------------------
# test_model_bench.py  known answers for the model bench's readers
# ---------------------------------------------------------------------------
import functools
import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Loaded under its own name, because benches/model.py would hide the model
# package if it were imported as model.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# pytest's own absolute floor of 1e-12 would pass any femtofarad, so every
# comparison here is relative.
approx = functools.partial(pytest.approx, abs=0)

NS = 1e-9
FF = 1e-15
VDD = 1.8
NOISE_INCLUDES = {"photodiode.inc": bench.PHOTODIODE, "drivers.inc": bench.DRIVERS,
                  "../spice/peplix.spice": bench.TOP_LEVEL}
FRAME_TEXT = bench.FRAME_DECK.read_text()
COLUMN_TEXT = bench.COLUMN_FIXTURE.read_text()


def ramp(capacitance, slope, current, top=VDD, release=200 * NS, stop=500 * NS, step=0.1 * NS):
    """Node at top, discharged by current from release, Q = C dV + slope dV^2 / 2."""
    times, volts = [], []
    for k in range(round(stop / step) + 1):
        time = k * step
        charge = current * max(0.0, time - release)
        if slope:
            drop = (math.sqrt(capacitance ** 2 + 2 * slope * charge) - capacitance) / slope
        else:
            drop = charge / capacitance
        times.append(time)
        volts.append(top - drop)
    return times, volts


def follower_sweep(coefficients, low=VDD - 0.5, points=101):
    stores = [low + (VDD - low) * k / (points - 1) for k in range(points)]
    columns = [sum(a * (store - VDD) ** k for k, a in enumerate(coefficients)) for store in stores]
    return {"scale": stores, bench.FOLLOWER_COL: columns, bench.FOLLOWER_NODE: stores}


def pixel_ramps(c_pd=42 * FF, c_tot=197 * FF, c_slope=-5 * FF):
    times, alone = ramp(c_pd, 0.0, bench.ALONE_CURRENT)
    _, joined = ramp(c_tot, c_slope, bench.JOINED_CURRENT)
    return {"scale": times, bench.ALONE_NODE: alone, bench.JOINED_NODE: joined}


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def test_figures_read_and_fail_when_missing_or_garbled():
    log = "x = 1\nn0_v = 0.6\n  n1_v =  0.84 \n"
    assert bench.figures(log, ("n0_v", "n1_v")) == {"n0_v": 0.6, "n1_v": 0.84}
    with pytest.raises(bench.BenchError):
        bench.figures(log, ("n0_v", "n2_v"))
    with pytest.raises(bench.BenchError):
        bench.figures("n0_v = 0.6x\n", ("n0_v",))
    with pytest.raises(bench.BenchError):
        bench.figures("n0_v = nan\n", ("n0_v",))


def test_frame_log():
    found = bench.figures((CASES / "model_frame.log").read_text(), ("n0_v", "n1_v", "n2_v"))
    assert found == {"n0_v": 0.6005, "n1_v": 0.8416, "n2_v": 0.6749}


def test_pga_gain_is_swing_over_step_and_offset_the_dark_output():
    gain, offset = bench.pga_figures((CASES / "model_pga.log").read_text(), "x4")
    assert (gain, offset) == approx((0.2495 / 0.0625, 0.6042), rel=1e-12)


def test_pga_log_without_step_or_with_a_reversed_step_fails():
    text = (CASES / "model_pga.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.pga_figures(text.replace("x4_step_v", "x4_stop_v"), "x4")
    with pytest.raises(bench.BenchError):
        bench.pga_figures(text.replace("x4_step_v = 0.0625", "x4_step_v = -0.0625"), "x4")
    with pytest.raises(bench.BenchError):
        bench.pga_figures(text, "x1")


def test_noise_log():
    found = bench.noise_figures((CASES / "model_noise.log").read_text())
    assert found == approx({"amplifier": 191.25e-6, "c_in": 3.2e-12, "c_vg": 4.0e-12,
                            "total": 218.5e-6}, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ("noise term amplifier: 191.25 uV", "noise term amplifier: 191.25 mV"),
    ("noise term amplifier: 191.25 uV", "noise term amplifier: abc uV"),
    ("noise term amplifier: 191.25 uV\n", ""),
    ("cin 3.2E-12", "cn 3.2E-12"),
    ("cvg 4.0E-12", "cvg nan"),
    ("noise capacitances:", "noise capacitance:"),
    ("input_noise_uv = 218.5", "input_noise_uv = ?"),
])
def test_noise_log_missing_or_garbled_fails(old, new):
    text = (CASES / "model_noise.log").read_text()
    assert old in text
    with pytest.raises(bench.BenchError):
        bench.noise_figures(text.replace(old, new))


def test_noise_log_with_amplifier_term_twice_fails():
    text = (CASES / "model_noise.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.noise_figures(text + "noise term amplifier: 5 uV\n")


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def test_table_columns():
    table = bench.read_table((CASES / "model_pixel_follower.txt").read_text(),
                             (bench.FOLLOWER_COL, bench.FOLLOWER_NODE))
    assert table["scale"] == [1.3, 1.305, 1.31]
    assert table[bench.FOLLOWER_COL][2] == 4.9811437362e-01
    assert table[bench.FOLLOWER_NODE][0] == 1.3000000173e+00


def test_table_missing_column_short_row_or_garbled_value_fails():
    text = (CASES / "model_pixel_follower.txt").read_text()
    names = (bench.FOLLOWER_COL, bench.FOLLOWER_NODE)
    with pytest.raises(bench.BenchError):
        bench.read_table(text, (bench.FOLLOWER_COL, "v(store)"))
    with pytest.raises(bench.BenchError):
        bench.read_table(text.replace("  1.3100000165e+00", ""), names)
    with pytest.raises(bench.BenchError):
        bench.read_table(text.replace("4.9378913850e-01", "4.93789l3850e-01"), names)
    with pytest.raises(bench.BenchError):
        bench.read_table(text.splitlines()[0], names)


# ---------------------------------------------------------------------------
# constant-current capacitance
# ---------------------------------------------------------------------------
def test_slope_capacitance_of_a_linear_ramp():
    # 100 nA into 50 fF falls 2 mV/ns
    times, volts = ramp(50 * FF, 0.0, 100e-9)
    found = bench.slope_capacitance(times, volts, 100e-9, 210 * NS, 240 * NS)
    assert found == approx(50 * FF, rel=1e-9)


def test_slope_capacitance_of_a_rising_node_or_reversed_instants_fails():
    times, volts = ramp(50 * FF, 0.0, 100e-9)
    rising = [2 * VDD - volt for volt in volts]
    with pytest.raises(bench.BenchError):
        bench.slope_capacitance(times, rising, 100e-9, 210 * NS, 240 * NS)
    with pytest.raises(bench.BenchError):
        bench.slope_capacitance(times, volts, 100e-9, 240 * NS, 210 * NS)
    with pytest.raises(bench.BenchError):
        bench.slope_capacitance(times, volts, 100e-9, 210 * NS, 600 * NS)


def test_drop_capacitances_follow_a_capacitance_that_falls_with_drop():
    # C = 200 fF - 20 fF/V x drop at 400 nA
    times, volts = ramp(200 * FF, -20 * FF, 400e-9)
    found = bench.drop_capacitances(times, volts, 400e-9, VDD, (0.05, 0.3), 0.025, 205 * NS)
    assert found == approx([199 * FF, 194 * FF], rel=1e-6)


def test_drop_capacitances_before_settling_or_beyond_the_ramp_fail():
    times, volts = ramp(2 * FF, 0.0, 400e-9)
    with pytest.raises(bench.BenchError):
        bench.drop_capacitances(times, volts, 400e-9, VDD, (0.05,), 0.025, 205 * NS)
    times, volts = ramp(2000 * FF, 0.0, 400e-9)
    with pytest.raises(bench.BenchError):
        bench.drop_capacitances(times, volts, 400e-9, VDD, (0.05, 0.3), 0.025, 205 * NS)


def test_pixel_figures_of_synthetic_ramps_and_sweep():
    coefficients = (0.92, 0.84, -0.1, -0.11)
    found = bench.pixel_figures(pixel_ramps(), follower_sweep(coefficients), VDD)
    assert found["c_pd"] == approx(42 * FF, rel=1e-6)
    assert found["c_tot"] == approx(197 * FF, rel=1e-6)
    assert found["c_slope"] == approx(-5 * FF, rel=1e-4)
    assert found["coefficients"] == approx(coefficients, rel=1e-6)
    # 0.45 V of a 0.5 V sweep in 5 mV steps
    assert found["follower_points"] == 91


def test_pixel_figures_fail_when_the_sweep_stops_short():
    with pytest.raises(bench.BenchError):
        bench.pixel_figures(pixel_ramps(), follower_sweep((0.92, 0.84), low=VDD - 0.3), VDD)


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def test_noise_deck_gets_absolute_includes_after_the_title():
    text = bench.rewrite_includes(bench.NOISE_DECK.read_text(), NOISE_INCLUDES,
                                  "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[0] == bench.NOISE_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert f".include {bench.PHOTODIODE}" in lines
    assert f".include {bench.TOP_LEVEL}" in lines
    assert f".include {bench.DRIVERS}" in lines
    assert ".include photodiode.inc" not in lines


def test_frame_deck_gets_an_absolute_fixture():
    text = bench.rewrite_includes(FRAME_TEXT, {"column.inc": bench.COLUMN_FIXTURE}, "/h", "/n")
    assert f".include {bench.COLUMN_FIXTURE}" in text.splitlines()


@pytest.mark.parametrize("old, new", [
    (".include photodiode.inc\n", ""),
    (".include ../spice/peplix.spice\n", ""),
    (".include photodiode.inc\n", ".include photodiode.inc\n.include photodiode.inc\n"),
    (".include photodiode.inc\n", ".include photodiode.inc\n.include extra.inc\n"),
])
def test_noise_deck_with_a_missing_doubled_or_unknown_include_fails(old, new):
    text = bench.NOISE_DECK.read_text()
    assert old in text
    with pytest.raises(bench.BenchError):
        bench.rewrite_includes(text.replace(old, new), NOISE_INCLUDES, "/h", "/n")


def test_pixel_deck_sweeps_down_from_the_corner_supply():
    text = bench.pixel_deck("/corner/header.spice", "/corner/cells.spice", 1.71)
    lines = text.splitlines()
    assert lines[1:4] == [".include /corner/header.spice", ".include /corner/cells.spice",
                          f".include {bench.PHOTODIODE}"]
    assert "dc vforce 1.21 1.71 0.005" in lines
    assert "ialone    pd_alone 0 100n" in lines and "ijoined    pd_joined 0 400n" in lines
    assert "set num_threads=1" in lines


# ---------------------------------------------------------------------------
# frame timing
# ---------------------------------------------------------------------------
def test_frame_timing_from_the_frame_deck_and_fixture():
    decay, gate, spacing = bench.frame_timing(FRAME_TEXT, COLUMN_TEXT)
    assert (decay.amplitude, decay.lifetime, decay.start, decay.background) == approx(
        (5.4e-6, 4.3 * NS, 310 * NS, 20e-12), rel=1e-12)
    # drain release at 312.5 - 0.5 + 0.05 ns, gate switch opening at 312.5 + 15 + 0.05 ns
    assert (gate.opens, gate.closes, gate.edge) == approx((312.05 * NS, 327.55 * NS, 0.1 * NS),
                                                          rel=1e-12)
    assert spacing == approx(5 * NS, rel=1e-12)


def test_frame_timing_takes_an_instance_override():
    text = FRAME_TEXT.replace("i0=0\n", "i0=0 tau=5n\n").replace("i0=5.4u\n", "i0=5.4u tau=5n\n")
    assert text.count("tau=5n") == 3
    decay, _, _ = bench.frame_timing(text, COLUMN_TEXT)
    assert decay.lifetime == approx(5 * NS, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ("xn2 vdd out2 column range4=1 topen=317.5n i0=5.4u\n", ""),
    ("topen=317.5n", "topen=307.5n"),
    ("out1 column range4=1 topen=312.5n i0=5.4u", "out1 column range4=1 topen=312.5n i0=5u"),
    ("out0 column range4=1 topen=312.5n i0=0", "out0 column range4=1 topen=312.5n i0=1u"),
    ("out0 column range4=1 topen=312.5n i0=0", "out0 column range4=1 topen=317.5n i0=0"),
    ("out1 column range4=1 topen=312.5n i0=5.4u", "out1 column range4=1 topen=312.5n i0=5.4u tau=5n"),
    ("out2 column", "out2 columns"),
    ("topen=317.5n", "topen={tn2}"),
])
def test_frame_deck_garbled_fails(old, new):
    assert old in FRAME_TEXT
    with pytest.raises(bench.BenchError):
        bench.frame_timing(FRAME_TEXT.replace(old, new), COLUMN_TEXT)


@pytest.mark.parametrize("old, new", [
    (".subckt column", ".subckt frame_column"),
    ("vpgb   pgb   0 pulse(0 {vdd} {topen} 0.1n 0.1n 14.9n 1u)\n", ""),
    ("pulse(0 {vdd} {topen} 0.1n 0.1n 14.9n 1u)", "pulse(0 {vdd} {topen} 0.1n 0.5n 14.9n 1u)"),
    ("pulse({vdd} 0 {topen-0.5n} 0.1n", "pulse(0 {vdd} {topen-0.5n} 0.1n"),
    ("pulse(0 {vdd} {topen} 0.1n", "pulse(0 {vdd} 312.5n 0.1n"),
    ("pulse(0 {vdd} {topen} 0.1n", "pulse(0 {vdd2} {topen} 0.1n"),
    ("tau=4.3n", "tau=4.3q"),
])
def test_fixture_garbled_fails(old, new):
    assert old in COLUMN_TEXT
    with pytest.raises(bench.BenchError):
        bench.frame_timing(FRAME_TEXT, COLUMN_TEXT.replace(old, new))


def test_gate_edges_move_with_the_fixture():
    text = COLUMN_TEXT.replace("{topen-0.5n}", "{topen-1n}").replace("14.9n", "9.9n")
    _, gate, _ = bench.frame_timing(FRAME_TEXT, text)
    assert (gate.opens, gate.closes) == approx((311.55 * NS, 322.55 * NS), rel=1e-12)


# ---------------------------------------------------------------------------
# options and environment
# ---------------------------------------------------------------------------
def test_ranges_option():
    assert bench.parse_ranges("x4") == ["x4"]
    assert bench.parse_ranges("x4,x1") == ["x4", "x1"]
    for text in ("x1", "x4,x2", "x4,x4", ""):
        with pytest.raises(bench.BenchError):
            bench.parse_ranges(text)


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


def test_main_with_missing_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bench.main([]) == 1
