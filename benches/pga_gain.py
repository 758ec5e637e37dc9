#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pga_gain.py  x4 CDS gain and vg coupling of the PGA alone
# ---------------------------------------------------------------------------
"""Run the PGA-alone gain testbench and read vg's coupling from the netlist.

The PGA sees a bench column source through the column line's impedance and
drives 1 pF, with its bias lines from the column's bias cell, which is read
from its schematic as part of the bench because only the PGA is drawn. A dark
frame and a half-scale frame run in sequence on the one PGA. The vg-to-output figure is
the wiring capacitance that the extraction places between vg and either side
of the output (out and fb), beyond the share that it gives every MIM unit.

The model bench runs the same deck on the column's netlist, which already
holds the bias cell, and reads the dark output and the column step as well.
"""

import os
import pathlib
import re
import subprocess
import sys

FIGURES = ("x4_error_pct", "x4_swing_v")
OUTPUT_NETS = ("out", "fb")
BIAS = pathlib.Path(__file__).resolve().parents[1] / "spice" / "bias.spice"
DRIVERS = pathlib.Path(__file__).resolve().parent / "drivers.inc"
CF_UNITS = 2
CIN_UNITS = 8
# range name: gain4 level and nominal gain
# pattern of the inverting gain4 driver and nominal gain of each range
RANGES = {"x4": ("0", 4), "x1": ("{vdd}", 1)}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

DECK = """PEPLIX PGA gain testbench: {range_name} CDS gain of the PGA alone
.include {header}
.include {netlist}
.include {drivers}
{bias_include}

vdd vdd 0 {{vdd}}

* bias lines from the bias cell
iiref vdd iref 10u
xbias vdd 0 iref vbn vbnc vbp vbpc bias

* ---------------------------------------------------------------------------
* column line
* ---------------------------------------------------------------------------
* The follower and row select leave about 2.7 kohm at the column, and the
* line carries 1 pF of wiring. The lit frame falls by 62.5 mV inside the gate,
* which is half of the x4 full scale.
vcolumn colsource 0 pwl(0 0.9 1312n 0.9 1327n 0.8375 2000n 0.8375)
rcolumn colsource col 2.7k
ccolumn col 0 1p

* ---------------------------------------------------------------------------
* clocks from kit inverters on the bench supply through the PGA lines, each
* pattern the complement of its line
* ---------------------------------------------------------------------------
vpshr  pshr  0 pulse(0 {{vdd}} 300n 0.1n 0.1n 699.8n 1u)
vpshs  pshs  0 pulse(0 {{vdd}} 750n 0.1n 0.1n 249.8n 1u)
vpgain pgain 0 {gain_level}
xdshr  pshr  shr   vdd 0 fastline cline=2.5p rline=300
xdshs  pshs  shs   vdd 0 fastline cline=2.2p rline=300
xdgain pgain gain4 vdd 0 idleline cline=3.7p rline=300
vvcm  vcmsource 0 0.6
rvcm  vcmsource vcm 100

* PGA under test, out joined to its feedback side, next stage 1 pF
xpga vdd 0 col shr shs gain4 vcm vbn vbnc vbp vbpc out out pga
cout out 0 1p

.control
set num_threads=1
save v(out) v(col)
tran 0.01n 1950n 0 0.05n
let rd = -1
let sd = -1
let rh = -1
let sh = -1
let od = -1
let oh = -1
meas tran rd find v(col) at=300.5n
meas tran sd find v(col) at=750.5n
meas tran rh find v(col) at=1300.5n
meas tran sh find v(col) at=1750.5n
meas tran od avg v(out) from=880n to=920n
meas tran oh avg v(out) from=1880n to=1920n
let step = (rh - sh) - (rd - sd)
let gain_error = 100 * ((oh - od) / step / {nominal} - 1)
let swing = oh - od
echo "{range_name}_error_pct = $&gain_error"
echo "{range_name}_swing_v = $&swing"
echo "{range_name}_dark_v = $&od"
echo "{range_name}_step_v = $&step"
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise BenchError(f"garbled value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def coupling_ff(text, cell, net, others):
    """Wiring capacitance (fF) between net and any of others inside cell."""
    inside = False
    nets = set()
    total = 0.0
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            nets.update(fields[2:] if inside else [])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            if len(fields) < 4:
                raise BenchError(f"garbled capacitor: {line!r}")
            first, second = fields[1], fields[2]
            value = fields[3].split("=")[-1]
            nets.update((first, second))
            if (first == net and second in others) or (second == net and first in others):
                total += spice_value(value)
        elif keyword.startswith(("m", "x")):
            nets.update(field for field in fields[1:] if "=" not in field)
    if not nets:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    missing = [name for name in (net, *others) if name not in nets]
    if missing:
        raise BenchError(f"nets {', '.join(missing)} are not in {cell}")
    return total * 1e15


def vg_out_ff(text):
    """Coupling across Cf beyond the plates' own share, with both totals.

    Magic places the metal 4 to metal 3 plate capacitance of every MIM unit
    beside the unit itself (about 17 fF for 196 um2). It scales Cin and Cf
    alike and so leaves the gain alone. The Cin units' mean gives the share of
    one unit, and the two Cf units' share is taken off the vg-to-output sum.
    """
    total = coupling_ff(text, "pga", "vg", OUTPUT_NETS)
    unit = coupling_ff(text, "pga", "cintop", ("input",)) / CIN_UNITS
    return total - CF_UNITS * unit, total, unit


def deck_text(header, netlist, bias=BIAS, range_name="x4"):
    """The deck for one range, with the bias cell read from bias unless None."""
    if range_name not in RANGES:
        raise BenchError(f"no range {range_name!r}")
    gain_level, nominal = RANGES[range_name]
    bias_include = f".include {bias}" if bias is not None else "* bias cell from the netlist"
    return DECK.format(header=header, netlist=netlist, drivers=DRIVERS, bias_include=bias_include,
                       gain_level=gain_level, nominal=nominal, range_name=range_name)


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"garbled figure: {line!r}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"pga_gain: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        coupling, coupling_total, unit_share = vg_out_ff(netlist.read_text())
        deck = folder / "pga_gain.sp"
        for needed in (BIAS, DRIVERS):
            if not needed.is_file():
                raise BenchError(f"no file {needed}")
        deck.write_text(deck_text(header, netlist))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=1800)
        (folder / "pga_gain.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode}")
        if re.search(r"^\s*error|failed!", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
            raise BenchError("ngspice reported an error or a failed measure")
        found = figures(run.stdout)
    except (OSError, BenchError, subprocess.TimeoutExpired) as error:
        print(f"pga_gain: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    print(f"vg_out_ff = {coupling:.4f}")
    print(f"vg_out_total_ff = {coupling_total:.4f}")
    print(f"unit_plate_ff = {unit_share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
