#!/usr/bin/env python3
"""gm/ID tables from the kit's models."""
import csv
import os
import subprocess
import sys
from pathlib import Path

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
}
WIDTH = 10.0
VDS = [0.15, 0.3, 0.6]
QUANTITIES = ["id", "gm", "gds", "cgg", "vth", "vdsat"]


def deck(header, netlist, device, polarity, length, vds):
    name = f"sky130_fd_pr__{device}"
    sign = 1 if polarity == "n" else -1
    diffusion = 0.29 * WIDTH
    lines = [
        f"gm/ID sweep {device} L={length}",
        f".include {header}",
        f".include {netlist}",
        f"xm1 d g 0 0 {name} w={WIDTH} l={length} ad={diffusion} as={diffusion} "
        f"pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}",
        f"vd d 0 {sign * vds}",
        "vg g 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    probes = " ".join(f"@m.xm1.m{name}[{q}]" for q in QUANTITIES)
    lines += [
        f"save {probes}",
        f"dc vg 0 {sign * 1.8} {sign * 0.01}",
        f"wrdata sweep.dat {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(header, netlist, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    rows = []
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            for vds in VDS:
                print(f"gmid: {device} L={length} Vds={vds}", file=sys.stderr)
                (out_dir / "sweep.sp").write_text(deck(header, netlist, device, polarity, length, vds))
                result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=out_dir,
                                        capture_output=True, text=True)
                data = out_dir / "sweep.dat"
                if result.returncode != 0 or not data.exists():
                    sys.exit(f"gmid: ngspice failed for {device} L={length}\n{result.stdout[-2000:]}")
                rows += read_sweep(data, device, length, vds)
                data.unlink()
    return rows


def read_sweep(path, device, length, vds):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        values = dict(zip(header, map(float, line.split())))
        by_name = {q: values[next(k for k in header if k.endswith(f"[{q}]"))] for q in QUANTITIES}
        vgs = abs(values[header[0]])
        current = abs(by_name["id"])
        if current < 1e-12:
            continue
        gm = by_name["gm"]
        rows.append({
            "device": device, "l_um": length, "vds": vds, "vgs": round(vgs, 4),
            "id_per_w_ua_um": current / WIDTH * 1e6,
            "gm_id": gm / current,
            "gm_gds": gm / by_name["gds"] if by_name["gds"] > 0 else float("inf"),
            "ft_ghz": gm / (2 * 3.14159265 * abs(by_name["cgg"])) / 1e9,
            "vth": abs(by_name["vth"]),
            "vdsat": abs(by_name["vdsat"]),
        })
    return rows


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        sys.exit("gmid: SIGNOFF_HEADER is not set or missing; run it through `make gmid`")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        sys.exit("gmid: SIGNOFF_NETLIST is not set or missing")
    out_dir = Path(os.environ["SIGNOFF_DIR"])
    rows = run(header, netlist, out_dir)
    with open(out_dir / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"gmid: {len(rows)} points written to {out_dir / 'gmid.csv'}", file=sys.stderr)
    print(f"gmid_points = {len(rows)}")


if __name__ == "__main__":
    main()
