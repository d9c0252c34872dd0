#!/usr/bin/env python3
"""Look up a gm/ID operating point."""
import argparse
import csv
import sys
from pathlib import Path


def load(corner):
    path = Path("build/gmid") / f"{corner}.csv"
    if not path.is_file():
        sys.exit(f"gmid_lookup: {path} is missing; run `make gmid` first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def lookup(rows, device, length, vds, gm_id):
    points = [r for r in rows if r["device"] == device and float(r["l_um"]) == length
              and float(r["vds"]) == vds]
    if not points:
        sys.exit(f"gmid_lookup: no sweep for {device} L={length} Vds={vds}")
    points.sort(key=lambda r: float(r["vgs"]))
    for low, high in zip(points, points[1:]):
        a, b = float(low["gm_id"]), float(high["gm_id"])
        if (a - gm_id) * (b - gm_id) <= 0 and a != b:
            share = (gm_id - a) / (b - a)
            return {k: float(low[k]) + share * (float(high[k]) - float(low[k]))
                    for k in ("vgs", "id_per_w_ua_um", "gm_gds", "ft_ghz", "vth", "vdsat")}
    sys.exit(f"gmid_lookup: gm/ID {gm_id} is outside the sweep of {device} L={length}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("length", type=float, help="um")
    parser.add_argument("gm_id", type=float, help="1/V")
    parser.add_argument("--vds", type=float, default=0.3)
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()
    for corner in args.corner or ["tt", "ss_cold", "ff_hot"]:
        point = lookup(load(corner), args.device, args.length, args.vds, args.gm_id)
        print(f"{corner:8s} " + " ".join(f"{k}={v:.4g}" for k, v in point.items()))


if __name__ == "__main__":
    main()
