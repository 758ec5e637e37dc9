#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  column model fitted at the corner, against transistors
# ---------------------------------------------------------------------------
"""Fit the column model to block decks and compare its lifetime with the transistors'.

The model's parameters come from the pixel, PGA and noise decks run here at
the corner, and its noiseless lifetime is held against the frame testbench's
three transistor frames, which share one timing with it.
"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# The root must lead the search path, because this file's own name hides the
# model package wherever benches/ comes first.
sys.path[0:0] = [str(ROOT), str(BENCHES)]

import pga_gain  # noqa: E402
from model import column, fit, light, noise, readout, rld  # noqa: E402
from pga_gain import BenchError, joined_lines, spice_value  # noqa: E402

PHOTODIODE = BENCHES / "photodiode.inc"
DRIVERS = BENCHES / "drivers.inc"
NOISE_DECK = BENCHES / "noise.sp"
FRAME_DECK = BENCHES / "frame.sp"
COLUMN_FIXTURE = BENCHES / "column.inc"
TOP_LEVEL = ROOT / "spice" / "peplix.spice"

KELVIN = 273.15
NGSPICE_TIMEOUT = 1800
FAILURE = re.compile(r"^\s*error|failed!|aborted", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")

# ---------------------------------------------------------------------------
# pixel deck settings
# ---------------------------------------------------------------------------
ALONE_CURRENT  = 100e-9                  # A, photodiode alone
JOINED_CURRENT = 400e-9                  # A, photodiode and storage node joined
RELEASE        = 200e-9                  # s, drain released in both ramps
ALONE_SLOPE    = (210e-9, 240e-9)        # s, instants of the photodiode's slope
DROPS          = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30)   # V below VDD
DROP_WINDOW    = 0.025                   # V, half width about each drop
SETTLE         = 5e-9                    # s, least time from release to a slope point
RAMP_STOP      = 500e-9                  # s
SWEEP_SPAN     = 0.5                     # V below VDD
SWEEP_STEP     = 0.005                   # V
FOLLOWER_SPAN  = 0.45                    # V below VDD in the cubic fit
FOLLOWER_ORDER = 3

ALONE_NODE    = "v(pd_alone)"
JOINED_NODE   = "v(xjoined.xpixel.store)"
FOLLOWER_COL  = "v(col_follower)"
FOLLOWER_NODE = "v(xfollower.xpixel.store)"

# ---------------------------------------------------------------------------
# stretch figure settings
# ---------------------------------------------------------------------------
HALF_SCALE_STEP = 0.25                   # V, N1 - N0 at x4, half of 0.5 V
TRIALS          = 2000
SEED            = 1

PIXEL_DECK = """PEPLIX model pixel testbench: storage capacitances and follower transfer
.include {header}
.include {netlist}
.include {photodiode}
.include {drivers}

* ---------------------------------------------------------------------------
* column without the PGA, wired as the top level wires it
* ---------------------------------------------------------------------------
* Each measurement has its own copy, so the ramps and the DC sweep run on one
* netlist and no source has to be switched between them.
.subckt pixel_column vdd pd gate gate_b rst_b sel_b col
iiref  vdd iref 10u
xbias  vdd 0 iref vbn vbnc vbp vbpc  bias
xrail  vdd 0 vpix                    rail
xpixel vdd vpix 0 pd gate gate_b rst_b sel_b col  pixel
xload  col vbn 0  column_load
* estimated wire load of the column line
ccol   col 0 1p
xpd    pd 0  photodiode i0=0 ibg=0 ip=0
.ends pixel_column

vdd vdd 0 {{vdd}}

* ---------------------------------------------------------------------------
* photodiode alone, gate switch open, drain released at {release}
* ---------------------------------------------------------------------------
xalone    vdd pd_alone gate_alone gb_alone rst_alone sel_alone col_alone  pixel_column
ialone    pd_alone 0 {alone_current}
vgalone   dgalone 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
vgbalone  dgbalone 0 0
vrstalone drstalone 0 pwl(0 0 20n 0 21n {{vdd}} 120n {{vdd}} 121n 0)
vselalone dselalone 0 {{vdd}}
xgalone   dgalone   gate_alone vdd 0 fastline cline=0.4p  rline=150
xgbalone  dgbalone  gb_alone vdd 0 fastline cline=0.35p rline=150
xrstalone drstalone rst_alone vdd 0 rowline  cline=0.35p rline=150
xselalone dselalone sel_alone vdd 0 rowline  cline=1.05p rline=150

* ---------------------------------------------------------------------------
* joined node, storage reset, gate switch closed at 150n, drain released
* ---------------------------------------------------------------------------
xjoined    vdd pd_joined gate_joined gb_joined rst_joined sel_joined col_joined  pixel_column
ijoined    pd_joined 0 {joined_current}
vgjoined   dgjoined 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
vgbjoined  dgbjoined 0 pwl(0 0 150n 0 151n {{vdd}})
vrstjoined drstjoined 0 pwl(0 0 20n 0 21n {{vdd}} 120n {{vdd}} 121n 0)
vseljoined dseljoined 0 {{vdd}}
xgjoined   dgjoined   gate_joined vdd 0 fastline cline=0.4p  rline=150
xgbjoined  dgbjoined  gb_joined vdd 0 fastline cline=0.35p rline=150
xrstjoined drstjoined rst_joined vdd 0 rowline  cline=0.35p rline=150
xseljoined dseljoined sel_joined vdd 0 rowline  cline=1.05p rline=150

* ---------------------------------------------------------------------------
* follower, storage node driven from pd through the closed gate switch
* ---------------------------------------------------------------------------
xfollower  vdd pd_follower gate_follower gb_follower rst_follower sel_follower col_follower
+          pixel_column
vforce     dforce 0 dc {{vdd}}
rforce     dforce pd_follower 100
vgfollow   dgfollow 0 0
vgbfollow  dgbfollow 0 {{vdd}}
vrstfollow drstfollow 0 0
vselfollow dselfollow 0 {{vdd}}
xgfollow   dgfollow   gate_follower vdd 0 fastline cline=0.4p  rline=150
xgbfollow  dgbfollow  gb_follower vdd 0 fastline cline=0.35p rline=150
xrstfollow drstfollow rst_follower vdd 0 rowline  cline=0.35p rline=150
xselfollow dselfollow sel_follower vdd 0 rowline  cline=1.05p rline=150

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {alone_node} {joined_node} {follower_col} {follower_node}

* constant-current ramps
tran 0.1n {ramp_stop} 0 0.1n
wrdata pixel_ramps.txt {alone_node} {joined_node}

* follower transfer
dc vforce {sweep_low} {sweep_high} {sweep_step}
wrdata pixel_follower.txt {follower_col} {follower_node}
.endc
.end
"""


# ---------------------------------------------------------------------------
# decks and logs
# ---------------------------------------------------------------------------
def pixel_deck(header, netlist, vdd):
    return PIXEL_DECK.format(
        header=header, netlist=netlist, photodiode=PHOTODIODE, drivers=DRIVERS,
        release=f"{RELEASE * 1e9:g}n", release_end=f"{RELEASE * 1e9 + 1:g}n",
        alone_current=f"{ALONE_CURRENT * 1e9:g}n", joined_current=f"{JOINED_CURRENT * 1e9:g}n",
        ramp_stop=f"{RAMP_STOP * 1e9:g}n", sweep_low=f"{vdd - SWEEP_SPAN:.6g}",
        sweep_high=f"{vdd:.6g}", sweep_step=f"{SWEEP_STEP:g}", alone_node=ALONE_NODE,
        joined_node=JOINED_NODE, follower_col=FOLLOWER_COL, follower_node=FOLLOWER_NODE)


def rewrite_includes(text, includes, header, netlist):
    """A project deck with its includes made absolute and the corner's after the title.

    includes maps each relative include of the deck to its absolute path.
    Every one must be found exactly once, and no other relative include may
    remain, because the deck runs in the corner's own folder.
    """
    lines = text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    found = set()
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".include":
            continue
        name = fields[1]
        if name in includes:
            if name in found:
                raise BenchError(f"the deck includes {name} twice")
            lines[k] = f".include {includes[name]}"
            found.add(name)
        elif not pathlib.Path(name).is_absolute():
            raise BenchError(f"the deck includes {name}, which has no absolute path here")
    missing = [name for name in includes if name not in found]
    if missing:
        raise BenchError(f"the deck has no include of {', '.join(missing)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_deck(folder, name, text):
    """Run one deck in folder, keep its log there, and return what it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=NGSPICE_TIMEOUT)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {run.returncode}")
    if FAILURE.search(log):
        raise BenchError(f"{name}: ngspice reported an error, a failed measure or an aborted run")
    return run.stdout


def finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"garbled {what}: {text!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if match and match.group(1) in names:
            found[match.group(1)] = finite(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def read_table(text, names):
    """Columns of a wrdata file written with one scale and vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError("the table holds fewer than two rows")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"the table has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for row in rows[1:]:
        if len(row) != len(header):
            raise BenchError(f"garbled table row: {' '.join(row)!r}")
        for name, text_value in zip(header, row):
            columns[name].append(finite(text_value, name))
    return {"scale": columns[header[0]], **{name: columns[name] for name in names}}


# ---------------------------------------------------------------------------
# constant-current capacitance
# ---------------------------------------------------------------------------
def value_at(times, volts, instant):
    for k in range(1, len(times)):
        if times[k - 1] <= instant <= times[k]:
            length = times[k] - times[k - 1]
            share = (instant - times[k - 1]) / length if length > 0 else 0.0
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    raise BenchError(f"{instant * 1e9:.4g} ns is outside the waveform")


def crossing_time(times, volts, level, after):
    """First instant after `after` at which a falling node reaches level."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if volts[k - 1] > level >= volts[k]:
            share = (volts[k - 1] - level) / (volts[k - 1] - volts[k])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise BenchError(f"the node never falls to {level:.4f} V after {after * 1e9:.4g} ns")


def slope_capacitance(times, volts, current, start, stop):
    """C = I / (-dV/dt) of a node discharged by current, between two instants."""
    if not stop > start:
        raise BenchError("the slope's instants are out of order")
    fall = value_at(times, volts, start) - value_at(times, volts, stop)
    if not fall > 0:
        raise BenchError(f"the node does not fall from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return current * (stop - start) / fall


def drop_capacitances(times, volts, current, top, drops, window, after):
    """C = I dt / dV at each drop below top, over drop - window to drop + window.

    Every crossing must come after `after`, which is the release plus the
    settling allowance, so no slope includes the release's own step.
    """
    capacitances = []
    for drop in drops:
        early = crossing_time(times, volts, top - drop + window, times[0])
        late = crossing_time(times, volts, top - drop - window, early)
        if early < after:
            raise BenchError(f"the node passes {drop - window:.3f} V of drop before it settles")
        capacitances.append(current * (late - early) / (2 * window))
    return capacitances


# ---------------------------------------------------------------------------
# block figures
# ---------------------------------------------------------------------------
def pixel_figures(ramps, sweep, vdd):
    """C_pd, C_tot, c_slope (F, F/V) and follower coefficients about VDD."""
    if ALONE_SLOPE[0] < RELEASE + SETTLE:
        raise BenchError("the photodiode slope starts before the node settles")
    c_pd = slope_capacitance(ramps["scale"], ramps[ALONE_NODE], ALONE_CURRENT, *ALONE_SLOPE)

    # joined node, after the release only
    start = next((k for k, time in enumerate(ramps["scale"]) if time >= RELEASE), None)
    if start is None:
        raise BenchError("the ramp ends before the release")
    capacitances = drop_capacitances(ramps["scale"][start:], ramps[JOINED_NODE][start:],
                                     JOINED_CURRENT, vdd, DROPS, DROP_WINDOW, RELEASE + SETTLE)
    c_tot, c_slope = fit.polynomial(DROPS, capacitances, 1)

    # follower over the top of the sweep
    if min(sweep[FOLLOWER_NODE]) > vdd - FOLLOWER_SPAN:
        raise BenchError("the follower sweep does not reach the bottom of the fit")
    points = [(store - vdd, col) for store, col in zip(sweep[FOLLOWER_NODE], sweep[FOLLOWER_COL])
              if store >= vdd - FOLLOWER_SPAN]
    coefficients = fit.polynomial([x for x, _ in points], [y for _, y in points], FOLLOWER_ORDER)
    return {"c_pd": c_pd, "c_tot": c_tot, "c_slope": c_slope, "capacitances": capacitances,
            "coefficients": coefficients, "follower_points": len(points)}


def pga_figures(log, range_name):
    """Gain and offset (dark output, V) of one range from the PGA deck."""
    names = tuple(f"{range_name}_{name}" for name in ("swing_v", "step_v", "dark_v"))
    found = figures(log, names)
    swing, step, dark = (found[name] for name in names)
    if not step > 0:
        raise BenchError(f"{range_name}: the column step is {step} V")
    return swing / step, dark


def noise_figures(log):
    """Amplifier term (V), PGA capacitors (F) and the deck's own total (V)."""
    total = figures(log, ("input_noise_uv",))["input_noise_uv"] * 1e-6
    amplifier = None
    capacitances = None
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("noise term amplifier:"):
            match = re.fullmatch(r"noise term amplifier:\s*(\S+)\s*uV", text)
            if not match or amplifier is not None:
                raise BenchError(f"garbled or repeated amplifier term: {text!r}")
            amplifier = finite(match.group(1), "amplifier term") * 1e-6
        elif text.startswith("noise capacitances:"):
            if capacitances is not None:
                raise BenchError("the noise capacitances appear twice")
            capacitances = {name: finite(value, name) for name, value
                            in re.findall(r"\b(ctot|cpd|cin|cf|cvg)\s+(\S+)", text)}
    if amplifier is None:
        raise BenchError("the noise run printed no amplifier term")
    if capacitances is None:
        raise BenchError("the noise run printed no capacitances")
    missing = [name for name in ("cin", "cvg") if name not in capacitances]
    if missing:
        raise BenchError(f"the noise capacitances have no {', '.join(missing)}")
    if not (capacitances["cin"] > 0 and capacitances["cvg"] > 0 and amplifier > 0):
        raise BenchError("a noise term or PGA capacitor is not positive")
    return {"amplifier": amplifier, "c_in": capacitances["cin"], "c_vg": capacitances["cvg"],
            "total": total}


# ---------------------------------------------------------------------------
# frame timing
# ---------------------------------------------------------------------------
def assignments(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line)}


def pulse_level(text):
    """A pattern level: 0, or the supply written as {vdd}, taken as 1."""
    if re.fullmatch(r"\{\s*vdd\s*\}", text):
        return 1.0
    return spice_value(text)


def pulse_edge(line, name):
    """Offset from topen, V1, V2, rise, fall and width of a pulse on topen."""
    match = re.search(r"pulse\s*\(\s*(\S+)\s+(\S+)\s+\{\s*topen\s*(?:([+-])\s*([^\s}]+))?\s*\}"
                      r"\s+(\S+)\s+(\S+)\s+(\S+)", line, re.IGNORECASE)
    if not match:
        raise BenchError(f"{name} is not a pulse timed from topen: {line!r}")
    first, second, sign, offset, rise, fall, width = match.groups()
    shift = spice_value(offset) * (-1 if sign == "-" else 1) if offset else 0.0
    return (shift, pulse_level(first), pulse_level(second), spice_value(rise),
            spice_value(fall), spice_value(width))


def frame_timing(frame_text, column_text):
    """Decay, gate and spacing of the frame testbench's N1 and N2, in SI units.

    The defaults come from the fixture's column and the gate patterns from
    its frame lines, whose inverting drivers make each pattern the complement
    of its line.
    """
    subckt = None
    sources = {}
    inside = False
    for line in joined_lines(column_text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "column":
            subckt = line
        elif fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "columnlines":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower() in ("vpgate", "vpgb"):
            sources[fields[0].lower()] = line
    if subckt is None:
        raise BenchError("the fixture has no .subckt column line")
    missing = [name for name in ("vpgate", "vpgb") if name not in sources]
    if missing:
        raise BenchError(f"the fixture has no {', '.join(missing)} source")
    defaults = assignments(subckt)

    # frames, each on the fixture's defaults
    frames = {}
    for line in joined_lines(frame_text):
        fields = line.split()
        if fields[0].lower() in ("xn0", "xn1", "xn2"):
            if len(fields) < 4 or fields[3] != "column":
                raise BenchError(f"{fields[0]} is not a column: {line!r}")
            frames[fields[0].lower()] = {**defaults, **assignments(line)}
    missing = [name for name in ("xn0", "xn1", "xn2") if name not in frames]
    if missing:
        raise BenchError(f"the frame deck has no {', '.join(missing)}")
    values = {}
    for name, settings in frames.items():
        for key in ("i0", "topen", "tau", "t0", "ibg"):
            if key not in settings:
                raise BenchError(f"{name} has no {key}")
            values[name, key] = spice_value(settings[key])
    for key in ("tau", "t0", "ibg"):
        if len({values[name, key] for name in frames}) != 1:
            raise BenchError(f"the frames differ in {key}")
    if values["xn0", "i0"] != 0 or values["xn0", "topen"] != values["xn1", "topen"]:
        raise BenchError("N0 must be N1's gate without fluorescence")
    if values["xn1", "i0"] != values["xn2", "i0"] or not values["xn1", "i0"] > 0:
        raise BenchError("N1 and N2 must share one positive i0")
    spacing = values["xn2", "topen"] - values["xn1", "topen"]
    if not spacing > 0:
        raise BenchError("N2's gate does not open after N1's")

    # Gate edges at their midpoints. The drain releases on the rising edge of
    # gate, the falling edge of its pattern, and the gate switch opens on the
    # rising edge of gate_b, the pattern's return to its first level.
    lead, high, low, rise, _, _ = pulse_edge(sources["vpgate"], "vpgate")
    switch, first, second, gate_b_fall, gate_b_rise, width = pulse_edge(sources["vpgb"], "vpgb")
    if (high, low) != (1, 0) or (first, second) != (0, 1):
        raise BenchError("gate must rise from 0 to 1 and gate_b fall from 1 to 0")
    if rise != gate_b_rise:
        raise BenchError("the drain's release and the gate switch's opening have unequal edges")
    topen = values["xn1", "topen"]
    gate = light.Gate(opens=topen + lead + rise / 2,
                      closes=topen + switch + gate_b_fall + width + gate_b_rise / 2, edge=rise)
    decay = light.Decay(amplitude=values["xn1", "i0"], lifetime=values["xn1", "tau"],
                        start=values["xn1", "t0"], background=values["xn1", "ibg"])
    return decay, gate, spacing


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def parse_ranges(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in pga_gain.RANGES]
    if unknown or "x4" not in names or len(set(names)) != len(names):
        raise BenchError(f"--ranges must list x4 and optionally x1, got {text!r}")
    return names


def environment():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = os.environ["SIGNOFF_VDD"]
        temp = os.environ["SIGNOFF_TEMP"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return folder, header, netlist, finite(vdd, "SIGNOFF_VDD"), finite(temp, "SIGNOFF_TEMP")


def measure(range_names):
    folder, header, netlist, vdd, temp = environment()
    kt = noise.BOLTZMANN * (temp + KELVIN)
    shown = {}

    # pixel deck
    run_deck(folder, "model_pixel", pixel_deck(header, netlist, vdd))
    ramps = read_table((folder / "pixel_ramps.txt").read_text(), (ALONE_NODE, JOINED_NODE))
    sweep = read_table((folder / "pixel_follower.txt").read_text(), (FOLLOWER_COL, FOLLOWER_NODE))
    blocks = pixel_figures(ramps, sweep, vdd)
    follower_gain = readout.follower_gain(blocks["coefficients"])

    # PGA deck, one run a range
    ranges = {}
    for range_name in range_names:
        log = run_deck(folder, f"model_pga_{range_name}",
                       pga_gain.deck_text(header, netlist, bias=None, range_name=range_name))
        ranges[range_name] = pga_figures(log, range_name)

    # noise deck
    log = run_deck(folder, "model_noise", rewrite_includes(
        NOISE_DECK.read_text(), {"photodiode.inc": PHOTODIODE, "drivers.inc": DRIVERS, "../spice/peplix.spice": TOP_LEVEL},
        header, netlist))
    deck_noise = noise_figures(log)
    terms = noise.ktc_terms(kt, blocks["c_pd"], blocks["c_tot"], deck_noise["c_in"],
                            deck_noise["c_vg"], follower_gain)
    read_noise = noise.read_noise(deck_noise["amplifier"], terms)

    # transistor frames
    log = run_deck(folder, "model_frame", rewrite_includes(
        FRAME_DECK.read_text(), {"column.inc": COLUMN_FIXTURE}, header, netlist))
    found = figures(log, ("n0_v", "n1_v", "n2_v"))
    n0, n1, n2 = found["n0_v"], found["n1_v"], found["n2_v"]
    decay, gate, spacing = frame_timing(FRAME_DECK.read_text(), COLUMN_FIXTURE.read_text())
    transistors = rld.lifetime(n0, n1, n2, spacing)

    # model
    parameters = column.Parameters(
        vdd=vdd, kt=kt, c_pd=blocks["c_pd"], c_tot=blocks["c_tot"], c_slope=blocks["c_slope"],
        follower_reference=vdd, follower_coefficients=tuple(blocks["coefficients"]),
        ranges=ranges, read_noise=read_noise, amplifier_noise=deck_noise["amplifier"],
        c_in=deck_noise["c_in"], c_vg=deck_noise["c_vg"])
    (folder / "parameters.json").write_text(parameters.to_json())
    model_frames = column.frames(parameters, decay, gate, spacing)
    lifetime = column.model_lifetime(parameters, decay, gate, spacing)

    # Stretch figure: rms error of the lifetimes that exist, bias included.
    # Triples with no lifetime are counted apart as failures.
    amplitude = column.amplitude_for_step(parameters, decay, gate, HALF_SCALE_STEP)
    noisy = dataclasses.replace(decay, amplitude=amplitude)
    lifetimes, failures = column.trials(parameters, noisy, gate, spacing, count=TRIALS, seed=SEED)

    shown["lifetime_agreement_pct"] = column.agreement_pct(lifetime, transistors)
    shown["lifetime_noise_error_pct"] = column.rms_error_pct(lifetimes, decay.lifetime)
    shown["model_lifetime_ns"] = lifetime * 1e9
    shown["transistor_lifetime_ns"] = transistors * 1e9
    shown.update(n0_v=n0, n1_v=n1, n2_v=n2)
    shown.update(model_n0_v=model_frames[0], model_n1_v=model_frames[1], model_n2_v=model_frames[2])
    shown["c_pd_ff"] = blocks["c_pd"] * 1e15
    shown["c_tot_ff"] = blocks["c_tot"] * 1e15
    shown["c_slope_ff_per_v"] = blocks["c_slope"] * 1e15
    shown["follower_gain"] = follower_gain
    for range_name, (gain, offset) in ranges.items():
        shown[f"pga_gain_{range_name}"] = gain
        shown[f"pga_offset_{range_name}_v"] = offset
    shown["amplifier_noise_uv"] = deck_noise["amplifier"] * 1e6
    shown["read_noise_uv"] = read_noise * 1e6
    shown["deck_noise_uv"] = deck_noise["total"] * 1e6
    shown["noise_amplitude_ua"] = amplitude * 1e6
    shown["noise_trials"] = TRIALS
    shown["noise_failures"] = failures

    # pixel deck settings
    shown["c_pd_current_na"] = ALONE_CURRENT * 1e9
    shown["c_pd_from_ns"] = ALONE_SLOPE[0] * 1e9
    shown["c_pd_to_ns"] = ALONE_SLOPE[1] * 1e9
    shown["c_tot_current_na"] = JOINED_CURRENT * 1e9
    shown["c_tot_first_drop_v"] = DROPS[0]
    shown["c_tot_last_drop_v"] = DROPS[-1]
    shown["c_tot_window_v"] = 2 * DROP_WINDOW
    shown["follower_points"] = blocks["follower_points"]
    return shown


def main(arguments=None):
    parser = argparse.ArgumentParser(description="column model against transistor frames")
    parser.add_argument("--ranges", default="x4", help="PGA ranges to fit, for example x4,x1")
    options = parser.parse_args(arguments)
    try:
        shown = measure(parse_ranges(options.ranges))
    except (OSError, ValueError, BenchError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
