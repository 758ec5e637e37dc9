# ---------------------------------------------------------------------------
# test_model_column.py  frames, trials and records of the column model
# ---------------------------------------------------------------------------
import dataclasses
import functools
import json
import pathlib
import random
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import column, light, records, rld  # noqa: E402

NS = 1e-9
CASE = ROOT / "tests" / "cases" / "model_parameters.json"
approx = functools.partial(pytest.approx, abs=0)


def case_parameters():
    return column.Parameters.from_json(CASE.read_text())


def ideal(**changes):
    """Linear column: no capacitance slope, straight follower and PGA."""
    parameters = dataclasses.replace(case_parameters(), c_slope=0.0, follower_coefficients=(1.1, 0.83))
    return dataclasses.replace(parameters, **changes)


def n1_gate(topen=312.5 * NS, edge=0.3 * NS):
    return light.Gate(topen - 0.5 * NS + edge / 2, topen + 15 * NS + edge / 2, edge)


# ---------------------------------------------------------------------------
# noiseless frames
# ---------------------------------------------------------------------------
def test_frame_of_linear_column():
    parameters = ideal()
    decay = light.Decay(5.4e-6, 4.3 * NS, 310 * NS, 20e-12)
    gate = n1_gate()
    charge = light.gate_charge(decay, gate)
    expected = 0.6 + 4.0 * 0.83 * charge / 200e-15
    assert column.frame(parameters, decay, gate) == approx(expected, rel=1e-12)
    assert column.frame(parameters, decay, gate, "x1") == approx(0.6 + 0.83 * charge / 200e-15, rel=1e-12)


def test_dark_frame_holds_the_background_charge():
    parameters = ideal()
    gate = n1_gate()
    n0, _, _ = column.frames(parameters, light.Decay(5.4e-6, 4.3 * NS, 310 * NS, 1e-9), gate, 5 * NS)
    # background over the gate's whole area, 15.5 ns
    assert n0 == approx(0.6 + 4.0 * 0.83 * 1e-9 * 15.5 * NS / 200e-15, rel=1e-9)


@pytest.mark.parametrize("spacing", [2 * NS, 5 * NS, 8.5 * NS])
@pytest.mark.parametrize("edge", [0.0, 0.3 * NS, 1.0 * NS])
@pytest.mark.parametrize("lifetime", [1.7 * NS, 4.3 * NS])
def test_linear_column_returns_the_lifetime_exactly(spacing, edge, lifetime):
    decay = light.Decay(5.4e-6, lifetime, 310 * NS, 0.0)
    gate = n1_gate(edge=edge)
    assert column.model_lifetime(ideal(), decay, gate, spacing) == approx(lifetime, rel=1e-9)


@pytest.mark.parametrize("background", [20e-12, 5e-9])
def test_background_is_subtracted_exactly(background):
    decay = light.Decay(5.4e-6, 4.3 * NS, 310 * NS, background)
    gate = n1_gate()
    assert column.model_lifetime(ideal(), decay, gate, 5 * NS) == approx(4.3 * NS, rel=1e-9)

    # without N0 the background shows
    _, n1, n2 = column.frames(ideal(), decay, gate, 5 * NS)
    if background > 1e-9:
        assert rld.lifetime(0.6, n1, n2, 5 * NS) != approx(4.3 * NS, rel=1e-3)


def test_light_raises_the_output():
    decay = light.Decay(5.4e-6, 4.3 * NS, 310 * NS, 20e-12)
    n0, n1, n2 = column.frames(case_parameters(), decay, n1_gate(), 5 * NS)
    assert n1 > n2 > n0 > 0.6


def test_missing_range_fails():
    parameters = dataclasses.replace(case_parameters(), ranges={"x4": (4.0, 0.6)})
    decay = light.Decay(5.4e-6, 4.3 * NS, 310 * NS, 20e-12)
    with pytest.raises(ValueError):
        column.frame(parameters, decay, n1_gate(), "x1")


# ---------------------------------------------------------------------------
# amplitude for a step
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("range_name, target", [("x4", 0.25), ("x4", 0.02), ("x1", 0.4)])
def test_amplitude_for_step_hits_target(range_name, target):
    parameters = case_parameters()
    decay = light.Decay(1e-6, 4.3 * NS, 310 * NS, 20e-12)
    gate = n1_gate()
    amplitude = column.amplitude_for_step(parameters, decay, gate, target, range_name)
    n0, n1, _ = column.frames(parameters, dataclasses.replace(decay, amplitude=amplitude), gate, 5 * NS,
                              range_name)
    assert n1 - n0 == approx(target, rel=1e-9)


def test_amplitude_for_step_fails_unbracketed():
    flat = dataclasses.replace(case_parameters(), follower_coefficients=(1.1, 0.0))
    decay = light.Decay(1e-6, 4.3 * NS, 310 * NS, 20e-12)
    with pytest.raises(ValueError):
        column.amplitude_for_step(flat, decay, n1_gate(), 0.25)


# ---------------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------------
def test_parameters_round_trip():
    parameters = case_parameters()
    assert column.Parameters.from_json(parameters.to_json()) == parameters
    assert parameters.ranges["x1"] == (1.0, 0.6)
    assert parameters.follower_coefficients[1] == 0.83


def edited(change):
    record = json.loads(CASE.read_text())
    change(record)
    return json.dumps(record)


@pytest.mark.parametrize("change", [
    lambda record: record.pop("c_vg"),
    lambda record: record.update(c_extra=1e-15),
    lambda record: record.update(c_pd="42f"),
    lambda record: record.update(c_pd=None),
    lambda record: record.update(vdd=True),
    lambda record: record.update(read_noise=float("nan")),
    lambda record: record.update(follower_coefficients=0.83),
    lambda record: record.update(follower_coefficients=[1.1, "0.83"]),
    lambda record: record.update(ranges={"x4": [4.0]}),
    lambda record: record.update(ranges={"x2": [2.0, 0.6]}),
    lambda record: record.update(ranges={}),
], ids=["missing", "extra", "string", "null", "bool", "nan", "scalar follower", "string coefficient",
        "short range", "unknown range", "no range"])
def test_bad_parameter_file_fails(change):
    with pytest.raises(ValueError):
        column.Parameters.from_json(edited(change))


def test_garbled_parameter_file_fails():
    with pytest.raises(ValueError):
        column.Parameters.from_json(CASE.read_text()[:-20])


# ---------------------------------------------------------------------------
# noisy frames and trials
# ---------------------------------------------------------------------------
def test_trials_repeat_with_a_fixed_seed():
    parameters = case_parameters()
    decay = light.Decay(5.4e-6, 4.3 * NS, 310 * NS, 20e-12)
    first = column.trials(parameters, decay, n1_gate(), 5 * NS, 50, 7)
    second = column.trials(parameters, decay, n1_gate(), 5 * NS, 50, 7)
    other = column.trials(parameters, decay, n1_gate(), 5 * NS, 50, 8)
    assert first == second
    assert first != other
    assert len(first[0]) + first[1] == 50


def test_trials_count_failures_apart():
    # a 1 ns decay gone 12 ns later leaves N2 in the read noise
    parameters = case_parameters()
    decay = light.Decay(2e-6, 1 * NS, 310 * NS, 20e-12)
    lifetimes, failures = column.trials(parameters, decay, n1_gate(), 12 * NS, 200, 1)
    assert failures > 20
    assert len(lifetimes) + failures == 200
    assert all(value > 0 for value in lifetimes)


def test_read_noise_lands_on_the_column_step():
    parameters = dataclasses.replace(case_parameters(), read_noise=1e-3)
    dark = light.Decay(0.0, 4.3 * NS, 310 * NS, 0.0)
    generator = random.Random(3)
    outputs = [column.noisy_frames(parameters, dark, n1_gate(), 5 * NS, generator)[0] for _ in range(4000)]
    # x4 gain of 4 on 1 mV rms
    assert statistics.pstdev(outputs) == approx(4e-3, rel=0.05)


@pytest.mark.parametrize("mean, draws, tolerance", [(3.0, 20000, 0.05), (800.0, 1000, 4.0)])
def test_poisson_electrons(mean, draws, tolerance):
    generator = random.Random(5)
    counts = [column.shot_electrons(mean, generator) for _ in range(draws)]
    assert all(count == int(count) for count in counts)
    assert statistics.fmean(counts) == pytest.approx(mean, abs=tolerance)
    assert statistics.pvariance(counts) == approx(mean, rel=0.1)


def test_gaussian_electrons_above_1000():
    generator = random.Random(5)
    counts = [column.shot_electrons(40000.0, generator) for _ in range(4000)]
    assert statistics.fmean(counts) == pytest.approx(40000, abs=15)
    assert statistics.pstdev(counts) == approx(200, rel=0.05)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_rms_error_known_values():
    assert column.rms_error_pct([4.0, 5.0], 4.5) == approx(100 * 0.5 / 4.5, rel=1e-12)
    # bias counts: no spread, 25% off
    assert column.rms_error_pct([5.0, 5.0], 4.0) == approx(25.0, rel=1e-12)
    assert column.rms_error_pct([3.0, 5.0], 4.0) == approx(25.0, rel=1e-12)


def test_rms_error_of_nothing_fails():
    with pytest.raises(ValueError):
        column.rms_error_pct([], 4.3e-9)


def test_agreement_in_both_orders():
    assert column.agreement_pct(4.4, 4.3) == approx(100 * 0.1 / 4.3, rel=1e-9)
    assert column.agreement_pct(4.3, 4.4) == approx(100 * 0.1 / 4.4, rel=1e-9)
    with pytest.raises(ValueError):
        column.agreement_pct(4.3, 0.0)


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------
def test_worst_in_both_orders():
    rows = [{"error": -0.5}, {"error": 0.2}, {"error": None}]
    assert records.worst(rows, "error")["error"] == -0.5
    assert records.worst(list(reversed(rows)), "error")["error"] == -0.5
    assert records.worst([{"error": None}], "error") is None


def test_frame_gate_at_edge_midpoints():
    gate = records.frame_gate()
    assert gate.opens == approx(312.15 * NS, rel=1e-12)
    assert gate.closes == approx(327.65 * NS, rel=1e-12)
    assert gate.edge == approx(0.3 * NS, rel=1e-12)


def small_run(parameters, folder):
    return records.run(parameters, folder, decays=(2 * NS, 4.3 * NS), spacings=(3 * NS, 5 * NS),
                       grid_trials=20, n1_steps=(0.05, 0.25), n1_trials=20, transfer_points=5)


def test_records_list_a_missing_range(tmp_path):
    parameters = column.Parameters.from_json(edited(lambda record: record["ranges"].pop("x1")))
    summary, unmade = small_run(parameters, tmp_path)
    assert any(line.strip().startswith("miss: transfer x1") for line in summary)
    assert unmade == []
    for name in ("lifetime_grid.csv", "transfer.csv", "lifetime_noise_n1.csv"):
        assert (tmp_path / name).is_file()
    assert len((tmp_path / "transfer.csv").read_text().splitlines()) == 1 + 5


def test_records_without_x4_are_not_made(tmp_path):
    parameters = column.Parameters.from_json(edited(lambda record: record["ranges"].pop("x4")))
    summary, unmade = small_run(parameters, tmp_path)
    assert "noiseless lifetime error" in unmade
    assert "lifetime rms error against N1" in unmade


def test_records_noiseless_error_is_small(tmp_path):
    summary, unmade = small_run(case_parameters(), tmp_path)
    assert unmade == []
    rows = (tmp_path / "lifetime_grid.csv").read_text().splitlines()
    header = rows[0].split(",")
    for line in rows[1:]:
        row = dict(zip(header, line.split(",")))
        assert abs(float(row["error_pct"])) < 2
        assert float(row["n1_step_v"]) == approx(0.25, rel=1e-6)


def test_records_main_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert records.main([str(tmp_path / "none.json"), str(tmp_path / "out")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text().replace("0.83", "0.83.1"))
    assert records.main([str(garbled), str(tmp_path / "out")]) == 1
    assert records.main([str(CASE)]) == 2
