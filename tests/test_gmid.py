# ---------------------------------------------------------------------------
# test_gmid.py  error paths and parsing of the gm/ID sweep
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402


def sweep_text(rows):
    header = "v(v-sweep) id0 gm0 gds0 cgg0"
    return "\n".join([header] + [" ".join(str(value) for value in row) for row in rows]) + "\n"


def test_missing_kit_stops_with_a_clear_error(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    assert gmid.main(["--out", "/tmp/gmid_unused"]) == 1
    assert "no sky130A model library" in capsys.readouterr().err


def test_known_point(tmp_path):
    # 10 uA with gm 100 uS, gds 1 uS and cgg 10 fF in a 5 um wide device
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text([(0.7, 10e-6, 100e-6, 1e-6, 10e-15)]))
    (row,) = gmid.parse_sweep(path, [1.0])
    assert row[3] == pytest.approx(10.0)
    assert row[4] == pytest.approx(2.0)
    assert row[5] == pytest.approx(100.0)
    assert row[6] == pytest.approx(100e-6 / (2 * math.pi * 10e-15))


def test_pmos_sign_is_folded(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text([(-0.7, -10e-6, 100e-6, 1e-6, 10e-15)]))
    (row,) = gmid.parse_sweep(path, [1.0])
    assert row[1] == pytest.approx(0.7)
    assert row[3] == pytest.approx(10.0)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v(v-sweep) id0 gm0 gds0 cgg0\n0.7 1e-5 1e-4\n")
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep(path, [1.0])


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep(path, [1.0])


def test_unreadable_number_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text([(0.7, "1e-5x", 1e-4, 1e-6, 1e-14)]))
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep(path, [1.0])
