#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from testbench runs
# ---------------------------------------------------------------------------
"""Run the frame bench at tt and the settling bench at ss_hot through
`signoff sim`, and draw their waveforms into doc/*.png."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "plots"


def simulate(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", "signoff/peplix.toml", bench, "--corner", corner, "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: {' '.join(command)} failed\n{result.stdout}{result.stderr}")
    waves = list(folder.rglob(f"{bench}_waves.txt"))
    if len(waves) != 1:
        sys.exit(f"plots: {bench} left {len(waves)} waveform files under {folder}")
    return read_columns(waves[0]), result.stdout


def read_columns(path):
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    # wrdata repeats the time scale before every vector
    return [[row[index] for row in rows] for index in range(len(rows[0]))]


def frame_plot():
    columns, log = simulate("frame", "tt")
    time = [value * 1e9 for value in columns[0]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for index, label in ((1, "N0 (no fluorescence)"), (3, "N1 (gate at t0 + 2.5 ns)"), (5, "N2 (gate at t0 + 7.5 ns)")):
        upper.plot(time, columns[index], label=label)
    upper.set_ylabel("out (V)")
    upper.legend(loc="upper left", fontsize=8)
    lower.plot(time, columns[7], label="col, N1")
    lower.plot(time, columns[9], label="col, N2")
    lower.set_ylabel("col (V)")
    lower.set_xlabel("time in frame (ns)")
    lower.legend(loc="lower left", fontsize=8)
    lifetime = next((line.split("lifetime_ns=")[1].split(",")[0] for line in log.splitlines() if "lifetime_ns=" in line), "?")
    upper.set_title(f"Three x4 frames, PGA extracted, frame bench at tt: lifetime {lifetime} ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "frame_tt.png", dpi=90)


def settling_plot():
    columns, log = simulate("settling", "ss_hot")
    time = [value * 1e9 for value in columns[0]]
    final = columns[1][min(range(len(time)), key=lambda index: abs(time[index] - 749))]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(time, [1e3 * (value - final) for value in columns[1]])
    axis.axhline(0.5, color="grey", linewidth=0.8)
    axis.axhline(-0.5, color="grey", linewidth=0.8)
    axis.set_ylim(-5, 5)
    axis.set_xlim(300, 760)
    axis.set_xlabel("time in frame (ns)")
    axis.set_ylabel("out - final (mV)")
    settle = next((line.split("settle_ns=")[1].split(",")[0] for line in log.splitlines() if "settle_ns=" in line), "?")
    axis.set_title(f"x4 settling of a 0.5 V step, PGA extracted, settling bench at ss_hot: {settle} ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "settling_ss_hot.png", dpi=90)


if __name__ == "__main__":
    frame_plot()
    settling_plot()
