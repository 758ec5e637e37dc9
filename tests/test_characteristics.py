# ---------------------------------------------------------------------------
# test_characteristics.py  known answers for the characteristics table
# ---------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characteristics"
sys.path.insert(0, str(ROOT / "doc"))
import characteristics as table  # noqa: E402
from characteristics import CharacteristicsError  # noqa: E402

COMMAND = "signoff run tests/cases/characteristics/column.toml"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "column"
    shutil.copytree(CASES / "whole", folder)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "pga.spice").write_text("")
    return folder


def collect(folder, whole=True):
    rows, corners = table.load_config(CASES / "column.toml")
    return {item["row"].name: item for item in table.collect("column", rows, corners, folder, COMMAND, whole)}


# worst and typical
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_greatest(order):
    values = [("tt", 200.0), ("hot", 250.0), ("cold", 230.0)][::order]
    assert table.worst(values, None, 800) == ("hot", 250.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least(order):
    values = [("tt", 70.0), ("hot", 65.0), ("cold", 68.0)][::order]
    assert table.worst(values, 60, None) == ("hot", 65.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_nearest_either_edge(order):
    # the lower limit alone would pick 4.1, but 4.55 has the least margin
    values = [("tt", 4.3), ("hot", 4.1), ("cold", 4.55)][::order]
    assert table.worst(values, 4.0, 4.6) == ("cold", 4.55)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_symmetric_window_takes_the_sign_into_account(order):
    values = [("a", -0.4), ("b", 0.3)][::order]
    assert table.worst(values, -1, 1) == ("a", -0.4)


def test_typical_is_tt_or_the_mean_of_its_samples():
    assert table.typical([("hot", 2.0), ("tt", 1.0)]) == (1.0, 0)
    samples = [("tt sample 1", -0.1), ("tt sample 2", 0.2), ("tt sample 3", -0.4), ("hot sample 1", 5.0)]
    mean, count = table.typical(samples)
    assert count == 3
    assert mean == pytest.approx(-0.1)
    assert table.typical([("hot", 0.7)]) == (None, 0)


def test_significant_digits_without_exponent():
    assert table.significant(220.343) == "220.3"
    assert table.significant(0.000563327) == "0.0005633"
    assert table.significant(-0.266988) == "-0.267"
    assert table.significant(16.2791) == "16.28"


# a whole run
def test_whole_run_rows(run):
    items = collect(run)
    assert items["lifetime"]["worst"] == ("cold", 4.55)
    assert items["noise"]["worst"] == ("hot", 250.0)
    assert items["margin"]["worst"] == ("hot", 65.0)
    assert items["gain"]["worst"] == ("tt sample 3", -0.4)
    assert items["gain"]["typical"][0] == pytest.approx(-0.1)
    assert items["pre_gate"]["status"] == "missed"
    assert items["agreement"]["reason"] == "the model is not built yet"
    assert items["noise"]["source"] == "column schematic, PGA extracted"


def test_rendered_table_names_its_run_and_leaves_no_cell_blank(run):
    text = table.render(list(collect(run).values()), [COMMAND], "2025-01-31", "1a2b3c4")
    first = text.splitlines()[0]
    assert "doc/characteristics.py" in first and COMMAND in first
    assert "1a2b3c4" in first and "2025-01-31" in first
    assert "not measured, the model is not built yet" in text
    assert "no tt corner" in text
    cells = [line for line in text.splitlines() if line.lstrip().startswith(("* -", "- "))]
    assert all(line.split("- ", 1)[1].strip() for line in cells)


def test_schematic_pga_is_named_so(run):
    (run / "netlists" / "pga.spice").rename(run / "netlists" / "pga.schematic.spice")
    assert collect(run)["noise"]["source"] == "schematic"


def test_bench_left_out_of_a_sim_run_is_not_measured_with_reason(run):
    lines = (run / "spec" / "table.md").read_text().splitlines()
    kept = [line for line in lines if "phase margin" not in line and "Model lifetime" not in line]
    (run / "spec" / "table.md").write_text("\n".join(kept))
    values = (run / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(line for line in values if not line.startswith("margin")))
    (run / "report.json").unlink()
    assert collect(run, whole=False)["margin"]["reason"] == "its bench (stability) was not part of this run"


# missing and garbled inputs
@pytest.mark.parametrize("name", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(CharacteristicsError):
        collect(run)


@pytest.mark.parametrize(
    "line",
    [
        "noise,hot,2.5e2.1,uV rms,schematic",
        "noise,hot,250,uV rms",
        "noise,hot,250,mV,schematic",
        "noise,warm,250,uV rms,schematic",
        "nosie,hot,250,uV rms,schematic",
        "noise,hot,nan,uV rms,schematic",
    ],
)
def test_garbled_values_line_fails(run, line):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("noise,hot,250,uV rms,schematic", line))
    with pytest.raises(CharacteristicsError):
        collect(run)


@pytest.mark.parametrize(
    "old, new",
    [
        ("| at most 800 |", "| at most 700 |"),
        ("| met on the schematic |\n| Input", "| judged |\n| Input"),
        ("| Input-referred noise |", "| Input noise |"),
        ("| Worst phase margin | at least 60 | 65 |", "| Worst phase margin | at least 60 |"),
    ],
)
def test_garbled_table_line_fails(run, old, new):
    path = run / "spec" / "table.md"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(CharacteristicsError):
        collect(run)


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"name": "column", "checks": {')
    with pytest.raises(CharacteristicsError):
        collect(run)


def test_not_measured_row_without_reason_fails(run):
    path = run / "report.json"
    path.write_text(path.read_text().replace('"status": "fail"', '"status": "pass"'))
    with pytest.raises(CharacteristicsError):
        collect(run)


def test_bad_commit_or_date_is_refused(run):
    arguments = ["--sim", "--peplix", str(run), COMMAND, "--peplix-config", str(CASES / "column.toml")]
    with pytest.raises(SystemExit):
        table.main(arguments + ["--date", "2025-01-31", "--commit", "main"])
    with pytest.raises(SystemExit):
        table.main(arguments + ["--date", "31.1.2025", "--commit", "1a2b3c4"])
