#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from testbench runs
# ---------------------------------------------------------------------------
"""Run testbenches through `signoff sim` and draw their results into doc/*.png."""

import argparse
import csv
import math
import re
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import inl  # noqa: E402

DPI = 90
RECORDS = ROOT / "build" / "records" / "tt"
RECORD_SPACING_NS = 5.0
FULL_SCALE_V = 0.5
NOISE_TERMS = {
    "amplifier": ".noise, CDS-weighted",
    "kt_pd": "kT/C, photodiode reset",
    "kt_gate": "kT/C, gate opening",
    "kt_storage": "kT/C, storage reset",
    "kt_reset_sample": "kT/C, reset sample",
    "kt_signal_sample": "kT/C, signal sample",
}


class PlotError(ValueError):
    pass


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
class Run:
    def __init__(self, config, out, bench, corner, reuse=False):
        self.bench = bench
        self.corner = corner
        self.folder = out / f"{bench}_{corner}"
        self.command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(self.folder)]
        self.stdout = ""
        if reuse:
            if not self.folder.is_dir():
                sys.exit(f"plots: no earlier {bench} run in {self.folder}")
        else:
            result = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
            if result.returncode != 0:
                sys.exit(f"plots: {' '.join(self.command)} failed\n{result.stdout}{result.stderr}")
            self.stdout = result.stdout
        self.source = netlist_source(self.folder)

    def file(self, name):
        found = list(self.folder.rglob(name))
        if len(found) != 1:
            sys.exit(f"plots: {self.bench} left {len(found)} files named {name} under {self.folder}")
        return found[0]

    def printed(self, name):
        """A figure from the summary, or from the log of an earlier run."""
        for line in self.stdout.splitlines():
            if f"{name}=" in line:
                return line.split(f"{name}=")[1].split(",")[0]
        for line in self.file("run.log").read_text().splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == name and fields[1] == "=":
                return fields[2]
        return "?"

    def label(self):
        return f"{self.source}, {self.bench} bench at {self.corner}"


def netlist_source(folder):
    netlists = pathlib.Path(folder) / "netlists"
    if (netlists / "pga.spice").is_file():
        return "PGA extracted"
    if (netlists / "pga.schematic.spice").is_file():
        return "schematic"
    sys.exit(f"plots: {netlists} shows neither an extracted nor a schematic PGA")


# Import matplotlib only to draw, so the tests of the measurements run
# where it is not installed.
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def read_columns(path):
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    # wrdata repeats the time scale before every vector
    return [[row[index] for row in rows] for index in range(len(rows[0]))]


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def best_fit(points):
    try:
        return inl.best_fit(points)
    except inl.InlError as error:
        raise PlotError(str(error)) from error


def deviation_pct(points):
    slope, offset = best_fit(points)
    return [100 * (y - offset - slope * x) / FULL_SCALE_V for x, y in points]


def parse_noise(text):
    terms = {}
    total = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("noise term"):
            if len(fields) != 5 or not fields[2].endswith(":") or fields[4] != "uV":
                raise PlotError(f"garbled line: {line!r}")
            name = fields[2][:-1]
            if name in terms:
                raise PlotError(f"noise term {name} appears twice")
            terms[name] = number(fields[3], line)
        elif line.startswith("input_noise_uv"):
            if len(fields) != 3 or fields[1] != "=" or total is not None:
                raise PlotError(f"garbled or repeated line: {line!r}")
            total = number(fields[2], line)
    missing = sorted(set(NOISE_TERMS) - set(terms))
    unknown = sorted(set(terms) - set(NOISE_TERMS))
    if missing or unknown:
        raise PlotError(f"noise terms missing {missing}, unknown {unknown}")
    if total is None:
        raise PlotError("no input_noise_uv line")
    # the terms are printed to six digits, so their root sum of squares
    # meets the total to well under 0.1%
    summed = math.sqrt(sum(value**2 for value in terms.values()))
    if abs(summed - total) > 1e-3 * total:
        raise PlotError(f"terms sum to {summed:.4g} uV, total is {total:.4g} uV")
    return terms, total


def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise PlotError(f"garbled line: {line!r}") from error
    if not math.isfinite(value) or value < 0:
        raise PlotError(f"garbled line: {line!r}")
    return value


def model_errors(text, spacing_ns=RECORD_SPACING_NS):
    """(decay ns, noiseless error %) of the model's lifetime grid at one spacing."""
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"decay_ns", "spacing_ns", "error_pct"} <= set(rows[0]):
        raise PlotError("the lifetime grid has no decay_ns, spacing_ns and error_pct columns")
    points = []
    for row in rows:
        spacing = number(row["spacing_ns"], str(row))
        if spacing == spacing_ns:
            try:
                points.append((number(row["decay_ns"], str(row)), float(row["error_pct"])))
            except ValueError as error:
                raise PlotError(f"garbled row: {row}") from error
    if len(points) < 2:
        raise PlotError(f"the lifetime grid holds {len(points)} decays at {spacing_ns} ns spacing")
    return sorted(points)


def transistor_errors(text):
    """(decay ns, error %) printed by the lifetime_decays bench."""
    summaries = [line for line in text.splitlines() if line.startswith("lifetime_decays ")]
    if len(summaries) != 1:
        raise PlotError(f"{len(summaries)} lifetime_decays summary lines")
    points = []
    for name, value in re.findall(r"error_(\w+?)ns_pct=([^,\s]+)", summaries[0]):
        decay = number(name.replace("p", "."), summaries[0])
        try:
            points.append((decay, float(value)))
        except ValueError as error:
            raise PlotError(f"garbled error {value!r} of the {decay} ns decay") from error
    if len(points) < 2:
        raise PlotError(f"the lifetime_decays summary holds {len(points)} errors")
    return sorted(points)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def frame_plot(config, out, reuse):
    run = Run(config, out, "frame", "tt", reuse)
    columns = read_columns(run.file("frame_waves.txt"))
    time = [value * 1e9 for value in columns[0]]
    figure, (upper, lower) = pyplot().subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for index, label in ((1, "N0 (no fluorescence)"), (3, "N1 (gate at t0 + 2.5 ns)"), (5, "N2 (gate at t0 + 7.5 ns)")):
        upper.plot(time, columns[index], label=label)
    upper.set_ylabel("out (V)")
    upper.legend(loc="upper left", fontsize=8)
    lower.plot(time, columns[7], label="col, N1")
    lower.plot(time, columns[9], label="col, N2")
    lower.set_ylabel("col (V)")
    lower.set_xlabel("time in frame (ns)")
    lower.legend(loc="lower left", fontsize=8)
    upper.set_title(f"Three x4 frames, {run.label()}: lifetime {run.printed('lifetime_ns')} ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "frame_tt.png", dpi=DPI)


def settling_plot(config, out, reuse):
    run = Run(config, out, "settling", "ss_hot", reuse)
    columns = read_columns(run.file("settling_waves.txt"))
    time = [value * 1e9 for value in columns[0]]
    final = columns[1][min(range(len(time)), key=lambda index: abs(time[index] - 749))]
    figure, axis = pyplot().subplots(figsize=(6.4, 3.4))
    axis.plot(time, [1e3 * (value - final) for value in columns[1]])
    axis.axhline(0.5, color="grey", linewidth=0.8)
    axis.axhline(-0.5, color="grey", linewidth=0.8)
    axis.set_ylim(-5, 5)
    axis.set_xlim(300, 760)
    axis.set_xlabel("time in frame (ns)")
    axis.set_ylabel("out - final (mV)")
    axis.set_title(f"x4 settling of a 0.5 V step, {run.label()}: {run.printed('settle_ns')} ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "settling_ss_hot.png", dpi=DPI)


def inl_plot(config, out, reuse):
    run = Run(config, out, "inl", "tt", reuse)
    try:
        points = inl.parse_points(run.file("run.log").read_text())
        fits = {name: best_fit(points[name]) for name in ("x1", "x4")}
        deviations = {name: deviation_pct(points[name]) for name in ("x1", "x4")}
    except (inl.InlError, PlotError) as error:
        sys.exit(f"plots: inl: {error}")

    figure, (upper, lower) = pyplot().subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for name, marker in (("x1", "o"), ("x4", "s")):
        steps = [1e3 * x for x, _ in points[name]]
        upper.plot(steps, [y for _, y in points[name]], marker=marker, markersize=4,
                   label=f"{name}, best-fit slope {fits[name][0]:.4f}")
        lower.plot(steps, deviations[name], marker=marker, markersize=4,
                   label=f"{name}, INL {inl.inl_pct(points[name]):.4f}%")
    upper.set_ylabel("out (V)")
    upper.legend(loc="upper left", fontsize=8)
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_ylabel("deviation (% of 0.5 V)")
    lower.set_xlabel("column step, reset sample - signal sample (mV)")
    lower.legend(loc="lower center", fontsize=8)
    upper.set_title(f"Gain and INL over the 0.5 V swing, {run.label()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "inl_tt.png", dpi=DPI)


def noise_plot(config, out, reuse):
    run = Run(config, out, "noise", "tt", reuse)
    try:
        terms, total = parse_noise(run.file("run.log").read_text())
    except PlotError as error:
        sys.exit(f"plots: noise: {error}")

    labels = [NOISE_TERMS[name] for name in NOISE_TERMS] + ["total, root sum of squares"]
    values = [terms[name] for name in NOISE_TERMS] + [total]
    colours = ["tab:blue"] * len(NOISE_TERMS) + ["tab:red"]
    figure, axis = pyplot().subplots(figsize=(6.4, 3.4))
    bars = axis.barh(range(len(values)), values, color=colours)
    axis.bar_label(bars, labels=[f"{value:.1f}" for value in values], padding=3, fontsize=8)
    axis.set_yticks(range(len(values)), labels, fontsize=8)
    axis.invert_yaxis()
    axis.set_xlim(0, 1.15 * max(values))
    axis.set_xlabel("input-referred noise at the column line (uV rms)")
    axis.set_title(f"x4 noise terms, dark, estimate, {run.label()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise_tt.png", dpi=DPI)


# Drawn from the logs of make records CORNER=tt, which runs no bench here.
def lifetime_plot(config, out, reuse):
    grid = RECORDS / "model" / "lifetime_grid.csv"
    decays = RECORDS / "decays.log"
    try:
        model = model_errors(grid.read_text())
        transistors = transistor_errors(decays.read_text())
    except (OSError, PlotError) as error:
        sys.exit(f"plots: lifetime: {error}; run make records CORNER=tt first")

    figure, axis = pyplot().subplots(figsize=(6.4, 3.4))
    axis.plot([x for x, _ in model], [y for _, y in model], marker="o", markersize=4,
              label="model, parameters from the block decks at tt")
    axis.plot([x for x, _ in transistors], [y for _, y in transistors], marker="s", markersize=5,
              linestyle="none", label="transistors, lifetime_decays bench at tt, PGA extracted")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("decay lifetime (ns)")
    axis.set_ylabel("lifetime error, noiseless (%)")
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("RLD lifetime error, x4, N1 near half scale, 5 ns spacing (make records at tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lifetime_tt.png", dpi=DPI)


FIGURES = {"frame": frame_plot, "settling": settling_plot, "inl": inl_plot, "noise": noise_plot,
           "lifetime": lifetime_plot}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves into doc/.")
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"one of {', '.join(FIGURES)}; default all")
    parser.add_argument("--config", default="signoff/peplix.toml", help="configuration that signoff sim runs")
    parser.add_argument("--out", default="build/plots", help="folder of the runs")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --out")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figure {', '.join(unknown)}; choose from {', '.join(FIGURES)}")
    out = ROOT / arguments.out
    for name in arguments.figures or FIGURES:
        FIGURES[name](arguments.config, out, arguments.reuse)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
