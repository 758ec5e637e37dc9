# ---------------------------------------------------------------------------
# records.py  long lifetime, noise and transfer records
# ---------------------------------------------------------------------------
"""Write the model's long records from a parameter file of the model testbench.

Usage: python3 -m model.records PARAMETERS.json OUTDIR
"""

import csv
import math
import pathlib
import sys

from . import column, fit, light, noise, readout, rld

NS = 1e-9

# frame testbench timing
DECAY_START = 310 * NS
BACKGROUND = 20e-12
TOPEN = 312.5 * NS
DRAIN_LEAD = 0.5 * NS
GATE_LENGTH = 15 * NS
EDGE = 0.3 * NS
DESIGN_LIFETIME = 4.3 * NS
DESIGN_SPACING = 5 * NS

# record grids
FULL_SCALE = 0.5
HALF_SCALE = 0.25
DECAYS = tuple(value * NS for value in (1, 2, 3, 4.3, 5, 7, 10, 14, 20))
SPACINGS = tuple(value * NS for value in range(2, 11))
GRID_TRIALS = 1000
N1_STEPS = (0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
N1_TRIALS = 2000
TRANSFER_POINTS = 41
SEED = 1


def frame_gate(topen=TOPEN):
    """Gate with its edges at the midpoints of the bench's 0.3 ns ramps."""
    return light.Gate(topen - DRAIN_LEAD + EDGE / 2, topen + GATE_LENGTH + EDGE / 2, EDGE)


def design_decay(lifetime, amplitude=1e-6):
    return light.Decay(amplitude, lifetime, DECAY_START, BACKGROUND)


def worst(rows, key):
    """Row with the largest magnitude of key, among rows that hold it."""
    held = [row for row in rows if row.get(key) is not None]
    return max(held, key=lambda row: abs(row[key])) if held else None


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: _cell(row.get(name)) for name in fields})


def _cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def _ns(value):
    return f"{value / NS:g} ns"


# ---------------------------------------------------------------------------
# lifetime over decays and spacings
# ---------------------------------------------------------------------------
def _noisy_spread(row, parameters, decay, gate, spacing, trial_count):
    lifetimes, failures = column.trials(parameters, decay, gate, spacing, trial_count, SEED)
    row["failures"] = failures
    if lifetimes:
        row["rms_error_pct"] = column.rms_error_pct(lifetimes, decay.lifetime)
    if failures:
        row["miss"] = f"{failures} of {trial_count} noisy triples gave no lifetime"


def lifetime_grid(parameters, decays, spacings, trial_count):
    gate = frame_gate()
    rows = []
    for lifetime in decays:
        for spacing in spacings:
            row = {"decay_ns": lifetime / NS, "spacing_ns": spacing / NS, "trials": trial_count}
            rows.append(row)
            try:
                amplitude = column.amplitude_for_step(parameters, design_decay(lifetime), gate, HALF_SCALE)
                decay = design_decay(lifetime, amplitude)
                n0, n1, n2 = column.frames(parameters, decay, gate, spacing)
                row.update(amplitude_ua=amplitude * 1e6, n1_step_v=n1 - n0, n2_step_v=n2 - n0)
                model = rld.lifetime(n0, n1, n2, spacing)
                row.update(lifetime_ns=model / NS, error_pct=100 * (model - lifetime) / lifetime)
            except ValueError as error:
                row["miss"] = str(error)
                continue

            _noisy_spread(row, parameters, decay, gate, spacing, trial_count)
    return rows


def lifetime_summary(rows, trial_count):
    lines = []
    made = [row for row in rows if row.get("error_pct") is not None]
    worst_error = worst(made, "error_pct")
    worst_noise = worst(rows, "rms_error_pct")
    design = [row for row in made if math.isclose(row["decay_ns"], DESIGN_LIFETIME / NS)
              and math.isclose(row["spacing_ns"], DESIGN_SPACING / NS)]

    lines.append(f"Noiseless lifetime error, N1 step {HALF_SCALE} V at x4: "
                 f"{len(made)} of {len(rows)} points made.")
    if worst_error:
        lines.append(f"  worst {worst_error['error_pct']:+.3f}% at {worst_error['decay_ns']:g} ns decay, "
                     f"{worst_error['spacing_ns']:g} ns spacing")
    if design:
        lines.append(f"  {design[0]['error_pct']:+.3f}% at 4.3 ns decay, 5 ns spacing")

    lines.append(f"Lifetime rms error about the true decay, bias included, with shot and read noise, "
                 f"{trial_count} trials a point, seed {SEED}:")
    if worst_noise:
        lines.append(f"  worst {worst_noise['rms_error_pct']:.2f}% at {worst_noise['decay_ns']:g} ns decay, "
                     f"{worst_noise['spacing_ns']:g} ns spacing")
    if design and design[0].get("rms_error_pct") is not None:
        lines.append(f"  {design[0]['rms_error_pct']:.2f}% at 4.3 ns decay, 5 ns spacing")
    return lines


# ---------------------------------------------------------------------------
# transfer of each range
# ---------------------------------------------------------------------------
def _output_step(parameters, charge, range_name):
    gain, offset = column.range_of(parameters, range_name)
    return readout.pga(column.column_step(parameters, charge), gain, offset) - offset


def full_scale_charge(parameters, range_name):
    return column.rising_solution(lambda charge: _output_step(parameters, charge, range_name),
                                  FULL_SCALE, FULL_SCALE * parameters.c_tot,
                                  f"{range_name} does not reach a {FULL_SCALE} V swing")


def _deviations(xs, ys):
    offset, slope = fit.polynomial(xs, ys, 1)
    return [100 * (y - (offset + slope * x)) / FULL_SCALE for x, y in zip(xs, ys)]


def transfer(parameters, range_name, points):
    full = full_scale_charge(parameters, range_name)
    charges = [full * k / (points - 1) for k in range(points)]
    steps = [column.column_step(parameters, charge) for charge in charges]
    outputs = [_output_step(parameters, charge, range_name) for charge in charges]
    against_charge = _deviations(charges, outputs)
    against_step = _deviations(steps, outputs)
    return [
        {"range": range_name, "charge_fc": charge * 1e15, "electrons": noise.electrons(charge),
         "column_step_v": step, "output_step_v": output,
         "deviation_charge_pct": by_charge, "deviation_step_pct": by_step}
        for charge, step, output, by_charge, by_step
        in zip(charges, steps, outputs, against_charge, against_step)
    ]


def transfer_summary(rows, range_name):
    by_charge = worst(rows, "deviation_charge_pct")
    by_step = worst(rows, "deviation_step_pct")
    full = rows[-1]
    return [
        f"Transfer {range_name}: {FULL_SCALE} V output swing at {full['charge_fc']:.2f} fC "
        f"({full['electrons']:.0f} electrons), column step {full['column_step_v']:.4f} V.",
        f"  deviation from the best-fit line, in % of {FULL_SCALE} V: "
        f"{by_charge['deviation_charge_pct']:+.4f}% against charge, "
        f"{by_step['deviation_step_pct']:+.4f}% against column step",
    ]


# ---------------------------------------------------------------------------
# lifetime noise against N1
# ---------------------------------------------------------------------------
def n1_sweep(parameters, n1_steps, trial_count):
    gate = frame_gate()
    rows = []
    for step in n1_steps:
        row = {"n1_step_v": step, "trials": trial_count}
        rows.append(row)
        try:
            amplitude = column.amplitude_for_step(parameters, design_decay(DESIGN_LIFETIME), gate, step)
        except ValueError as error:
            row["miss"] = str(error)
            continue
        decay = design_decay(DESIGN_LIFETIME, amplitude)
        row["amplitude_ua"] = amplitude * 1e6
        row["n1_electrons"] = noise.electrons(light.gate_charge(decay, gate))

        _noisy_spread(row, parameters, decay, gate, DESIGN_SPACING, trial_count)
    return rows


def n1_summary(rows, trial_count):
    made = [row for row in rows if row.get("rms_error_pct") is not None]
    lines = [f"Lifetime rms error against N1, 4.3 ns decay, 5 ns spacing, {trial_count} trials a point:"]
    for row in made:
        lines.append(f"  N1 step {row['n1_step_v']:.3f} V ({row['n1_electrons']:.0f} electrons): "
                     f"{row['rms_error_pct']:.2f}%")
    return lines


# ---------------------------------------------------------------------------
# all records
# ---------------------------------------------------------------------------
def run(parameters, folder, decays=DECAYS, spacings=SPACINGS, grid_trials=GRID_TRIALS,
        n1_steps=N1_STEPS, n1_trials=N1_TRIALS, transfer_points=TRANSFER_POINTS):
    """Write every record into folder, and return the summary lines and the
    names of the records that could not be made at all."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = []
    misses = []
    unmade = []

    # lifetime grid
    grid = lifetime_grid(parameters, decays, spacings, grid_trials)
    write_csv(folder / "lifetime_grid.csv",
              ["decay_ns", "spacing_ns", "amplitude_ua", "n1_step_v", "n2_step_v", "lifetime_ns",
               "error_pct", "trials", "failures", "rms_error_pct", "miss"], grid)
    summary += lifetime_summary(grid, grid_trials)
    misses += [f"lifetime grid, {row['decay_ns']:g} ns decay, {row['spacing_ns']:g} ns spacing: {row['miss']}"
               for row in grid if row.get("miss")]
    if not any(row.get("error_pct") is not None for row in grid):
        unmade.append("noiseless lifetime error")
    if not any(row.get("rms_error_pct") is not None for row in grid):
        unmade.append("lifetime rms error")

    # transfer curves
    transfer_rows = []
    for range_name in column.RANGE_NAMES:
        try:
            rows = transfer(parameters, range_name, transfer_points)
        except ValueError as error:
            misses.append(f"transfer {range_name}: {error}")
            continue
        transfer_rows += rows
        summary += transfer_summary(rows, range_name)
    write_csv(folder / "transfer.csv",
              ["range", "charge_fc", "electrons", "column_step_v", "output_step_v",
               "deviation_charge_pct", "deviation_step_pct"], transfer_rows)
    if not transfer_rows:
        unmade.append("transfer")

    # noise against N1
    sweep = n1_sweep(parameters, n1_steps, n1_trials)
    write_csv(folder / "lifetime_noise_n1.csv",
              ["n1_step_v", "amplitude_ua", "n1_electrons", "trials", "failures", "rms_error_pct", "miss"],
              sweep)
    summary += n1_summary(sweep, n1_trials)
    misses += [f"N1 sweep, {row['n1_step_v']:g} V step: {row['miss']}" for row in sweep if row.get("miss")]
    if not any(row.get("rms_error_pct") is not None for row in sweep):
        unmade.append("lifetime rms error against N1")

    # misses
    summary.append(f"Misses: {len(misses)}")
    summary += [f"  miss: {line}" for line in misses]
    for name in unmade:
        summary.append(f"  not made: {name}")
    return summary, unmade


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m model.records PARAMETERS.json OUTDIR", file=sys.stderr)
        return 2
    source, folder = arguments
    try:
        parameters = column.Parameters.from_json(pathlib.Path(source).read_text())
    except (OSError, ValueError) as error:
        print(f"records: {source}: {error}", file=sys.stderr)
        return 1

    summary, unmade = run(parameters, folder)
    text = "\n".join([f"Model records of {source}, written by python3 -m model.records.", *summary]) + "\n"
    (pathlib.Path(folder) / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if unmade else 0


if __name__ == "__main__":
    sys.exit(main())
