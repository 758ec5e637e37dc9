#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characteristics.py  electrical characteristics table from sign-off runs
# ---------------------------------------------------------------------------
"""Write doc/characteristics.rst from the spec tables that signoff leaves."""

import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample ([0-9]+))?$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
RULE = "-" * 75


class CharacteristicsError(ValueError):
    pass


# ---------------------------------------------------------------------------
# rows of a configuration
# ---------------------------------------------------------------------------
class Row:
    def __init__(self, entry, origin, corners):
        self.name = entry["name"]
        self.bench = entry["figure"].split(".")[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", self.name)
        self.stretch = entry.get("stretch", False)
        self.corners = entry.get("corners", corners)
        self.origin = origin


def load_config(path, root=ROOT):
    """Rows and corner names of a configuration and the files it includes."""
    path = pathlib.Path(path)
    entries, corners = [], []
    for name in includes(path, root):
        data = read_toml(root / name)
        entries += [(entry, "specification") for entry in data.get("spec", [])]
        corners += [corner["name"] for corner in data.get("corner", [])]
    data = read_toml(path if path.is_absolute() else root / path)
    entries += [(entry, "project") for entry in data.get("spec", [])]
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows = [Row(entry, origin, corners) for entry, origin in entries]
    if not rows:
        raise CharacteristicsError(f"{path} holds no [[spec]] row")
    return rows, corners


def includes(path, root):
    data = read_toml(path if path.is_absolute() else root / path)
    names = data.get("include", [])
    return [names] if isinstance(names, str) else names


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteristicsError(f"{path}: {error}") from error


# ---------------------------------------------------------------------------
# run files
# ---------------------------------------------------------------------------
def read_values(path, rows, corners):
    """Values of each row as (where, corner, value, netlist) in file order."""
    by_name = {row.name: row for row in rows}
    values = {}
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        raise CharacteristicsError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        garbled = f"{path}:{number}: garbled line {lines[number - 1]!r}"
        if len(record) != len(VALUES_HEADER):
            raise CharacteristicsError(garbled)
        name, where, text, unit, netlist = record
        match = WHERE.match(where)
        if name not in by_name or not match or match.group(1) not in corners or not netlist:
            raise CharacteristicsError(garbled)
        if unit != by_name[name].unit:
            raise CharacteristicsError(f"{garbled}: unit is not {by_name[name].unit!r}")
        value = parse_number(text, garbled)
        values.setdefault(name, []).append((where, match.group(1), value, netlist))
    return values


def read_table(path, rows):
    """Status of each row that the run's spec table lists."""
    by_about = {row.about: row for row in rows}
    status = {}
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise CharacteristicsError(f"{path}: not a signoff spec table")
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER) or fields[0] not in by_about:
            raise CharacteristicsError(f"{path}: garbled line {line!r}")
        row = by_about[fields[0]]
        if parse_limit(fields[1], line) != (row.minimum, row.maximum):
            raise CharacteristicsError(f"{path}: limit of {row.name} is {fields[1]!r}, the configuration differs")
        text = fields[7]
        for word in ("met", "missed", "not measured"):
            if text.startswith(word):
                status[row.name] = word
                break
        else:
            raise CharacteristicsError(f"{path}: unknown status {text!r} of {row.name}")
    return status


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [field.strip() for field in line[1:-1].split("|")]


def parse_limit(text, line):
    minimum = maximum = None
    for part in text.split(", "):
        if part.startswith("at least "):
            minimum = parse_number(part[len("at least "):], f"garbled limit in {line!r}")
        elif part.startswith("at most "):
            maximum = parse_number(part[len("at most "):], f"garbled limit in {line!r}")
        else:
            raise CharacteristicsError(f"garbled limit in {line!r}")
    return minimum, maximum


def read_report(path, name):
    """Reason of each row that a whole run left without a value."""
    text = read_text(path)
    try:
        report = json.loads(text)
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (ValueError, KeyError, TypeError) as error:
        raise CharacteristicsError(f"{path}: not a signoff report ({error})") from error
    if report.get("name") != name:
        raise CharacteristicsError(f"{path}: report of {report.get('name')!r}, expected {name!r}")
    if "spec" in report.get("not_run", []):
        raise CharacteristicsError(f"{path}: the run left its spec check out")
    reasons = {}
    for item in items:
        if item.get("status") == "fail" and "text" in item:
            reasons[item["name"]] = item.get("pending") or item["text"]
    for note in notes:
        match = re.match(r"^stretch row (\w+), not measured: (.+)$", note)
        if match:
            reasons[match.group(1)] = match.group(2)
    return reasons


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CharacteristicsError(f"{path}: {error.strerror}") from error


def parse_number(text, message):
    try:
        value = float(text)
    except ValueError as error:
        raise CharacteristicsError(message) from error
    if not math.isfinite(value):
        raise CharacteristicsError(message)
    return value


# ---------------------------------------------------------------------------
# figures of a row
# ---------------------------------------------------------------------------
def worst(values, minimum, maximum):
    """(where, value) nearest its limit, the first of equal values winning."""
    if not values:
        raise CharacteristicsError("no values to pick a worst from")

    def margin(value):
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        if not margins:
            raise CharacteristicsError("a row without a limit has no worst")
        return min(margins)

    best_where, best_value = values[0]
    for where, value in values[1:]:
        if margin(value) < margin(best_value):
            best_where, best_value = where, value
    return best_where, best_value


def typical(values):
    """Value at tt, or the mean of the tt samples, with its count."""
    nominal = [value for where, value in values if where == "tt"]
    samples = [value for where, value in values if where.startswith("tt sample ")]
    if nominal and samples:
        raise CharacteristicsError("tt appears both with and without samples")
    if len(nominal) > 1:
        raise CharacteristicsError("tt appears twice")
    if nominal:
        return nominal[0], 0
    if samples:
        return sum(samples) / len(samples), len(samples)
    return None, 0


def significant(value, digits=4):
    """Fixed-point text rounded to `digits` significant digits."""
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    decimals = max(digits - 1 - exponent, 0)
    text = f"{round(value, decimals):.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return f"at least {row.minimum:g}{unit}"


def source_text(row, config, netlists, folder):
    if row.bench == "model":
        return "model"
    if len(netlists) != 1:
        raise CharacteristicsError(f"{row.name} mixes netlists {sorted(netlists)}")
    netlist = next(iter(netlists))
    pga = pathlib.Path(folder) / "netlists"
    if config == "pga" and netlist in ("layout", "schematic"):
        return {"layout": "PGA extracted", "schematic": "PGA schematic"}[netlist]
    if netlist == "schematic" and (pga / "pga.spice").is_file():
        return "column schematic, PGA extracted"
    if netlist == "schematic" and (pga / "pga.schematic.spice").is_file():
        return "schematic"
    raise CharacteristicsError(f"{row.name}: netlist {netlist!r} in {folder} does not say how the PGA was simulated")


# ---------------------------------------------------------------------------
# one configuration's run
# ---------------------------------------------------------------------------
def collect(config, rows, corners, folder, command, whole):
    """One table entry a row from a run folder, or from no folder at all."""
    if folder is None:
        return [entry(row, command, reason=f"the {config} configuration was not run") for row in rows]

    folder = pathlib.Path(folder)
    values = read_values(folder / "spec" / "values.csv", rows, corners)
    status = read_table(folder / "spec" / "table.md", rows)
    reasons = read_report(folder / "report.json", config) if whole else {}

    entries = []
    for row in rows:
        found = values.get(row.name, [])
        if row.name not in status:
            if whole or found:
                raise CharacteristicsError(f"{folder}: {row.name} is missing from spec/table.md")
            entries.append(entry(row, command, reason=f"its bench ({row.bench}) was not part of this run"))
            continue
        if status[row.name] == "not measured":
            if found:
                raise CharacteristicsError(f"{folder}: {row.name} has values but is not measured")
            if row.name not in reasons:
                raise CharacteristicsError(f"{folder}: {row.name} is not measured and the run gives no reason")
            entries.append(entry(row, command, reason=reasons[row.name]))
            continue
        if not found:
            raise CharacteristicsError(f"{folder}: {row.name} is {status[row.name]} but has no value")
        pairs = [(where, value) for where, _, value, _ in found]
        where, value = worst(pairs, row.minimum, row.maximum)
        if len(pairs) > 1 and len({value for _, value in pairs}) == 1:
            where = f"all {len(pairs)}, equal"
        nominal, count = typical(pairs)
        source = source_text(row, config, {netlist for *_, netlist in found}, folder)
        entries.append(entry(row, command, status=status[row.name], worst=(where, value),
                             typical=(nominal, count), source=source))
    return entries


def entry(row, command, reason=None, status=None, worst=None, typical=(None, 0), source=None):
    return {"row": row, "command": command, "reason": reason, "status": status,
            "worst": worst, "typical": typical, "source": source}


# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------
def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def cells_of(item):
    row = item["row"]
    unit = f" {row.unit}" if row.unit else ""
    kind = {"specification": "", "project": ", project row"}[row.origin]
    kind += ", stretch" if row.stretch else ""
    name = f"``{row.name}``{kind}: {escape(row.about)}"
    if item["reason"] is not None:
        source = "model" if row.bench == "model" else "none"
        return [name, limit_text(row), "not measured", f"not measured, {escape(item['reason'])}",
                "none", source, run_text(item["command"])]

    nominal, count = item["typical"]
    if nominal is None:
        shown = "no tt corner" if "tt" not in row.corners else "not at tt in this run"
    elif count:
        shown = f"{significant(nominal)}{unit} (mean of {count} samples)"
    else:
        shown = f"{significant(nominal)}{unit}"
    where, value = item["worst"]
    return [name, limit_text(row), shown, f"{significant(value)}{unit}, {item['status']}",
            escape(where), item["source"], run_text(item["command"])]


def run_text(command):
    return f"``{command}``" if command else "not run"


def render(entries, commands, date, commit):
    runs = " and ".join(f'"{command}"' for command in commands)
    lines = [
        f".. Generated by doc/characteristics.py from {runs} at commit {commit}, {date}. Do not edit.",
        f".. {RULE}",
        ".. characteristics.rst  electrical characteristics table, generated",
        f".. {RULE}",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 12 12 13 10 10 9",
        "",
    ]
    header = ["Row", "Limit", "Typical (tt)", "Worst", "Corner of the worst", "Source", "Run"]
    for fields in [header] + [cells_of(item) for item in entries]:
        lines.append(f"   * - {fields[0]}")
        lines += [f"     - {field}" for field in fields[1:]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics table.")
    parser.add_argument("--peplix", nargs=2, metavar=("FOLDER", "COMMAND"), help="column run and its command")
    parser.add_argument("--pga", nargs=2, metavar=("FOLDER", "COMMAND"), help="PGA run and its command")
    parser.add_argument("--sim", action="store_true", help="folders are from signoff sim, without report.json")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--commit", required=True, help="commit the run was made on")
    parser.add_argument("--peplix-config", default="signoff/peplix.toml")
    parser.add_argument("--pga-config", default="signoff/pga.toml")
    parser.add_argument("--output", default="doc/characteristics.rst")
    arguments = parser.parse_args(argv)

    try:
        datetime.date.fromisoformat(arguments.date)
    except ValueError:
        parser.error(f"date {arguments.date!r} is not YYYY-MM-DD")
    if not COMMIT.match(arguments.commit):
        parser.error(f"commit {arguments.commit!r} is not a hexadecimal hash")
    if not arguments.sim and not (arguments.peplix and arguments.pga):
        parser.error("a whole run needs both --peplix and --pga")
    if not (arguments.peplix or arguments.pga):
        parser.error("give --peplix, --pga or both")

    try:
        entries, commands = [], []
        for config, path, run in (("peplix", arguments.peplix_config, arguments.peplix),
                                  ("pga", arguments.pga_config, arguments.pga)):
            rows, corners = load_config(path)
            folder, command = run if run else (None, None)
            if run:
                commands.append(command)
            entries += collect(config, rows, corners, ROOT / folder if folder else None, command,
                               whole=not arguments.sim)
        text = render(entries, commands, arguments.date, arguments.commit)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1

    (ROOT / arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
