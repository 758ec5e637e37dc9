# ---------------------------------------------------------------------------
# test_model.py  known answers for the model's equations
# ---------------------------------------------------------------------------
import functools
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import fit, light, noise, pixel, readout, rld  # noqa: E402

NS = 1e-9

# pytest's own absolute floor of 1e-12 would pass any femtocoulomb or
# microvolt value, so every comparison here is relative unless it says so.
approx = functools.partial(pytest.approx, abs=0)


def trapezoid(decay, gate, points=4000):
    """Fine trapezoid of current x weight, split at every kink and step."""
    corners = sorted({start for start, _, _, _ in gate.pieces()}
                     | {end for _, end, _, _ in gate.pieces()} | {decay.start})
    total = 0.0
    for low, high in zip(corners, corners[1:]):
        if high <= gate.pieces()[0][0] or low >= gate.pieces()[-1][1]:
            continue
        step = (high - low) / points
        # The current steps up at the decay's start, so each piece takes the
        # limit from inside itself at its ends.
        inside = [low + step * k for k in range(points + 1)]
        inside[0] = low + step * 1e-3
        inside[-1] = high - step * 1e-3
        values = [light.current(decay, t) * weight(gate, t) for t in inside]
        total += step * (sum(values) - (values[0] + values[-1]) / 2)
    return total


def weight(gate, time):
    for start, end, weight_start, weight_end in gate.pieces():
        if start <= time <= end:
            return weight_start + (weight_end - weight_start) * (time - start) / (end - start)
    return 0.0


# ---------------------------------------------------------------------------
# light
# ---------------------------------------------------------------------------
DECAY = light.Decay(5.4e-6, 4.3 * NS, 310 * NS, 20e-12)


def test_current_before_and_after_start():
    assert light.current(DECAY, 309 * NS) == 20e-12
    assert light.current(DECAY, 310 * NS) == approx(5.4e-6 + 20e-12, rel=1e-12)
    assert light.current(DECAY, 314.3 * NS) == approx(5.4e-6 / math.e + 20e-12, rel=1e-12)


@pytest.mark.parametrize("opens, closes, edge", [
    (300.0, 305.0, 0.3),      # before the start, background only
    (309.9, 325.0, 0.3),      # start inside the rising ramp
    (305.0, 325.0, 0.3),      # start inside the flat part
    (295.0, 310.05, 0.3),     # start inside the falling ramp
    (309.5, 312.0, 2.0),      # start inside a long rising ramp
    (312.15, 327.65, 0.3),    # after the start, as the N1 gate
    (317.15, 332.65, 1.0),    # after the start, wide edges
])
def test_gate_charge_against_trapezoid(opens, closes, edge):
    gate = light.Gate(opens * NS, closes * NS, edge * NS)
    assert light.gate_charge(DECAY, gate) == approx(trapezoid(DECAY, gate), rel=1e-6)


def test_gate_charge_hand_value():
    # square gate after the start: A tau (exp(-2/4.3) - exp(-17/4.3)) + background * 15 ns
    gate = light.Gate(312 * NS, 327 * NS, 0)
    expected = 5.4e-6 * 4.3 * NS * (math.exp(-2 / 4.3) - math.exp(-17 / 4.3)) + 20e-12 * 15 * NS
    charge = light.gate_charge(DECAY, gate)
    assert charge == approx(expected, rel=1e-12)
    assert charge == approx(14.138e-15, rel=1e-4)


def test_trapezoid_tolerance_catches_double_amplitude():
    gate = light.Gate(312.15 * NS, 327.65 * NS, 0.3 * NS)
    bright = light.Decay(2 * DECAY.amplitude, DECAY.lifetime, DECAY.start, DECAY.background)
    assert light.gate_charge(DECAY, gate) != approx(trapezoid(bright, gate), rel=1e-6)
    assert light.gate_charge(bright, gate) == approx(trapezoid(bright, gate), rel=1e-6)


def test_swapped_gate_edges_fail():
    with pytest.raises(ValueError):
        light.Gate(327.65 * NS, 312.15 * NS, 0.3 * NS)


def test_gate_shorter_than_its_edge_fails():
    with pytest.raises(ValueError):
        light.Gate(312 * NS, 312.2 * NS, 0.3 * NS)


def test_shifted_gate_collects_the_decay_later():
    gate = light.Gate(312.15 * NS, 327.65 * NS, 0.3 * NS)
    dark = light.Decay(DECAY.amplitude, DECAY.lifetime, DECAY.start, 0.0)
    later = gate.shifted(5 * NS)
    assert later.opens == approx(317.15 * NS) and later.closes == approx(332.65 * NS)
    assert light.gate_charge(dark, later) == approx(
        light.gate_charge(dark, gate) * math.exp(-5 / 4.3), rel=1e-12)


# ---------------------------------------------------------------------------
# pixel
# ---------------------------------------------------------------------------
def test_share_of_known_capacitors():
    assert pixel.share(40e-15, 1.0, 160e-15, 1.8) == approx(1.64, rel=1e-12)
    assert pixel.share(160e-15, 1.8, 40e-15, 1.0) == approx(1.64, rel=1e-12)
    assert pixel.share(40e-15, 1.8, 160e-15, 1.0) == approx(1.16, rel=1e-12)


def test_share_of_equal_levels_moves_nothing():
    assert pixel.share(42e-15, 1.8, 158e-15, 1.8) == approx(1.8, rel=1e-15)


def test_storage_drop_linear():
    assert pixel.storage_drop(30e-15, 200e-15, 0) == approx(0.15, rel=1e-12)


@pytest.mark.parametrize("c_slope, drop", [(40e-15, 0.5), (-10e-15, 0.3), (-100e-15, 0.8)])
def test_storage_drop_quadratic_root(c_slope, drop):
    charge = 200e-15 * drop + c_slope * drop ** 2 / 2
    assert pixel.storage_drop(charge, 200e-15, c_slope) == approx(drop, rel=1e-12)


def test_storage_drop_failures():
    with pytest.raises(ValueError):
        pixel.storage_drop(-1e-15, 200e-15, 0)
    with pytest.raises(ValueError):
        pixel.storage_drop(3e-12, 200e-15, -10e-15)      # past the capacitance's zero
    with pytest.raises(ValueError):
        pixel.storage_drop(float("nan"), 200e-15, 0)


# ---------------------------------------------------------------------------
# readout
# ---------------------------------------------------------------------------
def test_follower_polynomial_about_reference():
    coefficients = (1.1, 0.83, -0.04, 0.01)
    offset = -0.3
    expected = 1.1 + 0.83 * offset - 0.04 * offset ** 2 + 0.01 * offset ** 3
    assert readout.follower(1.5, 1.8, coefficients) == approx(expected, rel=1e-12)
    assert readout.follower_gain(coefficients) == 0.83


def test_follower_gain_needs_a1():
    with pytest.raises(ValueError):
        readout.follower_gain((1.1,))


def test_pga_output():
    assert readout.pga(0.0625, 4.0, 0.6) == approx(0.85)
    assert readout.pga(0.25, 1.0, 0.6) == approx(0.85)


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------
def test_polynomial_recovers_cubic():
    cubic = (2.5, -1.2, 0.3, -0.05)
    xs = [1.35 + 0.45 * k / 30 for k in range(31)]
    ys = [sum(a * x ** k for k, a in enumerate(cubic)) for x in xs]
    assert fit.polynomial(xs, ys, 3) == approx(cubic, rel=1e-8, abs=1e-10)


def test_polynomial_line_through_noise_free_points():
    offset, slope = fit.polynomial([1, 2, 3, 4], [0.5, 2.5, 4.5, 6.5], 1)
    assert (offset, slope) == approx((-1.5, 2.0))


@pytest.mark.parametrize("xs, ys, degree", [
    ([1, 2, 3], [1, 2], 1),                       # unequal lengths
    ([1, 2, 3], [1, 2, 3], 3),                    # too few points
    ([1, 2, float("nan"), 4], [1, 2, 3, 4], 1),   # not finite
    ([1, 2, 3, 4], [1, 2, float("inf"), 4], 1),
    ([1, 2, "x", 4], [1, 2, 3, 4], 1),            # garbled
    ([1, 2, None, 4], [1, 2, 3, 4], 1),
    ([2, 2, 2, 2], [1, 2, 3, 4], 1),              # x does not spread
    ([1, 2, 3, 4], [1, 2, 3, 4], -1),
])
def test_polynomial_fails_on_bad_input(xs, ys, degree):
    with pytest.raises(ValueError):
        fit.polynomial(xs, ys, degree)


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------
def test_ktc_terms_hand_values():
    # kt 4e-21 J, c_pd 40 fF, c_store 160 fF, c_in 1.6 pF, c_vg 1.9 pF, a_sf 0.8
    terms = noise.ktc_terms(4e-21, 40e-15, 200e-15, 1.6e-12, 1.9e-12, 0.8)
    expected = {
        "kt_pd":            50.596e-6,
        "kt_gate":          56.569e-6,
        "kt_storage":       25.298e-6,
        "kt_reset_sample":  54.486e-6,
        "kt_signal_sample": 50.000e-6,
    }
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == approx(value, rel=1e-4), name


def test_ktc_terms_need_c_tot_above_c_pd():
    with pytest.raises(ValueError):
        noise.ktc_terms(4e-21, 200e-15, 40e-15, 1.6e-12, 1.9e-12, 0.8)


def test_read_noise_root_sum_of_squares():
    assert noise.read_noise(12e-6, {"a": 3e-6, "b": 4e-6}) == approx(13e-6, rel=1e-12)


def test_electrons():
    assert noise.electrons(1000 * 1.602176634e-19) == approx(1000, rel=1e-12)
    assert noise.ELEMENTARY_CHARGE == 1.602176634e-19


# ---------------------------------------------------------------------------
# rld
# ---------------------------------------------------------------------------
def test_lifetime_known_answer():
    n0 = 0.61
    assert rld.lifetime(n0, n0 + 0.25, n0 + 0.25 * math.exp(-5 / 4.3), 5 * NS) == approx(
        4.3 * NS, rel=1e-12)


@pytest.mark.parametrize("n0, n1, n2", [
    (0.6, 0.70, 0.70),     # n2 equals n1
    (0.6, 0.70, 0.80),     # n2 above n1, a swapped gate order
    (0.6, 0.60, 0.55),     # n1 at n0
    (0.6, 0.55, 0.50),     # n1 below n0
    (0.6, 0.70, 0.60),     # n2 at n0
    (0.6, 0.70, float("nan")),
])
def test_lifetime_fails(n0, n1, n2):
    with pytest.raises(rld.NoLifetime):
        rld.lifetime(n0, n1, n2, 5 * NS)


def test_swapped_frames_give_no_positive_lifetime():
    n0, n1, n2 = 0.6, 0.85, 0.6 + 0.25 * math.exp(-5 / 4.3)
    assert rld.lifetime(n0, n1, n2, 5 * NS) > 0
    with pytest.raises(rld.NoLifetime):
        rld.lifetime(n0, n2, n1, 5 * NS)


def test_no_lifetime_is_a_value_error():
    assert issubclass(rld.NoLifetime, ValueError)
