# ---------------------------------------------------------------------------
# test_inl.py  known answers for the INL fit
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import inl  # noqa: E402


def lines(range_name, points):
    return "\n".join(f"inl_point {range_name} {k} {x} {y}" for k, (x, y) in enumerate(points))


def straight(gain, offset=0.6):
    return [(0.5 / gain * k / 8, offset + 0.5 * k / 8) for k in range(9)]


def test_straight_line_has_no_inl():
    assert inl.inl_pct(straight(4)) == pytest.approx(0, abs=1e-9)


def test_one_bent_point_gives_known_inl():
    points = straight(1)
    bump = 0.0045
    x, y = points[4]
    points[4] = (x, y + bump)
    # least squares spreads the bump: the bent point keeps 8/9 of it
    assert inl.inl_pct(points) == pytest.approx(100 * bump * 8 / 9 / 0.5, rel=1e-6)


def test_sign_of_bow_does_not_matter():
    up = straight(1)
    down = straight(1)
    up[2] = (up[2][0], up[2][1] + 0.002)
    down[2] = (down[2][0], down[2][1] - 0.002)
    assert inl.inl_pct(up) == pytest.approx(inl.inl_pct(down))


def test_parse_both_ranges_in_either_order():
    text_a = lines("x4", straight(4)) + "\n" + lines("x1", straight(1))
    text_b = lines("x1", straight(1)) + "\nnoise line\n" + lines("x4", straight(4))
    assert inl.parse_points(text_a) == inl.parse_points(text_b)


def test_missing_level_fails():
    text = lines("x4", straight(4)[:8]) + "\n" + lines("x1", straight(1))
    with pytest.raises(inl.InlError):
        inl.parse_points(text)


def test_garbled_value_fails():
    text = lines("x4", straight(4)) + "\n" + lines("x1", straight(1)).replace("0.6", "0.6x", 1)
    with pytest.raises(inl.InlError):
        inl.parse_points(text)


def test_main_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1


def test_worst_point_is_found_in_either_position():
    first = straight(1)
    second = straight(1)
    first[1] = (first[1][0], first[1][1] + 0.003)
    first[7] = (first[7][0], first[7][1] + 0.001)
    second[1] = (second[1][0], second[1][1] + 0.001)
    second[7] = (second[7][0], second[7][1] + 0.003)
    single = straight(1)
    single[1] = (single[1][0], single[1][1] + 0.001)
    assert inl.inl_pct(first) == pytest.approx(inl.inl_pct(second))
    assert inl.inl_pct(first) > 2 * inl.inl_pct(single)


def test_swing_is_top_less_dark():
    assert inl.swing_v(straight(1)) == pytest.approx(0.5, rel=1e-9)
    short = [(x, 0.6 + 0.5 * (y - 0.6)) for x, y in straight(4)]
    assert inl.swing_v(short) == pytest.approx(0.25, rel=1e-9)


def test_swing_below_dark_is_negative():
    falling = [(x, 1.1 - (y - 0.6)) for x, y in straight(1)]
    assert inl.swing_v(falling) == pytest.approx(-0.5, rel=1e-9)


def test_swing_takes_levels_not_line_order(tmp_path, monkeypatch):
    short = [(x, 0.6 + 0.96 * (y - 0.6)) for x, y in straight(4)]
    x1_lines = lines("x1", straight(1)).splitlines()
    text = "\n".join(reversed(x1_lines)) + "\n" + lines("x4", short)
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = []
    monkeypatch.setattr("builtins.print", lambda *args, **kwargs: printed.append(" ".join(map(str, args))))
    assert inl.main() == 0
    assert "x1_swing_v = 0.5000" in printed
    assert "x4_swing_v = 0.4800" in printed
