# ---------------------------------------------------------------------------
# test_plots.py  known answers for the datasheet curves
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

NOISE_LOG = (ROOT / "tests" / "cases" / "noise_terms.log").read_text()


def straight(gain, offset=0.6):
    return [(0.5 / gain * k / 8, offset + 0.5 * k / 8) for k in range(9)]


# gain and deviation
@pytest.mark.parametrize("gain", [1, 4])
def test_slope_is_the_gain(gain):
    slope, offset = plots.best_fit(straight(gain))
    assert slope == pytest.approx(gain)
    assert offset == pytest.approx(0.6)
    assert max(abs(value) for value in plots.deviation_pct(straight(gain))) < 1e-9


@pytest.mark.parametrize("bump", [0.0045, -0.0045])
def test_bent_middle_point_keeps_its_sign_and_eight_ninths(bump):
    points = straight(4)
    x, y = points[4]
    points[4] = (x, y + bump)
    # the middle point leaves the slope alone and lifts the line by bump / 9
    deviation = plots.deviation_pct(points)
    assert deviation[4] == pytest.approx(100 * bump * 8 / 9 / 0.5)
    assert deviation[0] == pytest.approx(-100 * bump / 9 / 0.5)


def test_steps_that_do_not_spread_fail():
    with pytest.raises(plots.PlotError):
        plots.best_fit([(0.1, 0.6), (0.1, 0.7)])


# noise terms
def test_noise_terms_and_total():
    terms, total = plots.parse_noise(NOISE_LOG)
    assert total == 25
    assert terms["amplifier"] == 24
    assert terms["kt_storage"] == 3
    assert list(terms) == list(plots.NOISE_TERMS)


def test_total_that_is_not_the_sum_of_squares_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_noise(NOISE_LOG.replace("input_noise_uv = 25", "input_noise_uv = 50"))


@pytest.mark.parametrize(
    "old, new",
    [
        ("noise term kt_gate: 4 uV", "noise term kt_gate 4 uV"),
        ("noise term kt_gate: 4 uV", "noise term kt_gate: four uV"),
        ("noise term kt_gate: 4 uV", "noise term kt_gate: 4 mV"),
        ("noise term kt_gate: 4 uV", "noise term kt_gate: -4 uV"),
        ("input_noise_uv = 25", "input_noise_uv 25"),
    ],
)
def test_garbled_noise_line_fails(old, new):
    with pytest.raises(plots.PlotError):
        plots.parse_noise(NOISE_LOG.replace(old, new))


@pytest.mark.parametrize("line", ["noise term kt_pd: 4 uV", "input_noise_uv = 25"])
def test_missing_noise_line_fails(line):
    with pytest.raises(plots.PlotError):
        plots.parse_noise(NOISE_LOG.replace(line, ""))


def test_repeated_noise_term_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_noise(NOISE_LOG + "noise term kt_pd: 4 uV\n")


# lifetime error records
GRID = """decay_ns,spacing_ns,amplitude_ua,n1_step_v,n2_step_v,lifetime_ns,error_pct,trials,failures,rms_error_pct,miss
10,5,2.0,0.25,0.15,9.9,-1.0,1000,0,2.0,
1,5,120.0,0.25,0.002,0.995,-0.5,1000,0,14.0,
1,2,120.0,0.25,0.03,0.998,-0.2,1000,0,2.0,
4.3,5,5.7,0.25,0.08,4.28,-0.46,1000,0,1.4,
"""

DECAYS = ("lifetime_decays tt: n0=0.60049, lifetime_1ns_ns=0.99455, error_1ns_pct=-0.54509, "
          "lifetime_4p3ns_ns=4.2521, error_4p3ns_pct=-1.1142, error_20ns_pct=1.3129\n"
          "Not a sign-off.\n")


def test_model_errors_keep_one_spacing_sorted_by_decay():
    assert plots.model_errors(GRID) == [(1.0, -0.5), (4.3, -0.46), (10.0, -1.0)]
    # a single decay at 2 ns spacing is too few for a curve
    with pytest.raises(plots.PlotError):
        plots.model_errors(GRID, spacing_ns=2.0)


def test_transistor_errors_read_decimal_names_and_signs():
    assert plots.transistor_errors(DECAYS) == [(1.0, -0.54509), (4.3, -1.1142), (20.0, 1.3129)]


@pytest.mark.parametrize("text", ["", "decay_ns,error_pct\n1,2\n", GRID.replace("-0.5,", "x,")])
def test_garbled_or_missing_grid_fails(text):
    with pytest.raises(plots.PlotError):
        plots.model_errors(text)


@pytest.mark.parametrize("text", ["", DECAYS + DECAYS, DECAYS.replace("-1.1142", "nan?"),
                                  "lifetime_decays tt: n0=0.6, error_1ns_pct=-0.5\n"])
def test_garbled_or_missing_decays_fail(text):
    with pytest.raises(plots.PlotError):
        plots.transistor_errors(text)
