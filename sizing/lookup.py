#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lookup.py  read a gm/ID table at one operating point
# ---------------------------------------------------------------------------
"""Interpolate a gm/ID table at a given gm/ID and length.

    python3 sizing/lookup.py nfet_01v8_lvt 1.0 15
prints VGS, ID/W, gm/gds and fT at gm/ID = 15 /V and L = 1 um.
"""

import csv
import pathlib
import sys

TABLES = pathlib.Path(__file__).resolve().parent / "tables"


def load(device, corner="tt"):
    path = TABLES / f"{device}.{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}; run make gmid")
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(rows)]


def at_gm_id(device, length, gm_id, corner="tt"):
    rows = [row for row in load(device, corner) if abs(row["l_um"] - length) < 1e-9]
    if not rows:
        raise ValueError(f"{device} has no table at L = {length} um")
    rows.sort(key=lambda row: row["vgs"])
    for low, high in zip(rows, rows[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"gm/ID = {gm_id} is outside the {device} table at L = {length} um")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    point = at_gm_id(argv[0], float(argv[1]), float(argv[2]))
    print(f"vgs {point['vgs']:.3f} V  id/w {point['id_w']:.4g} A/m  gm/gds {point['gm_gds']:.1f}  fT {point['ft_hz'] / 1e9:.2f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
