#!/usr/bin/env python3
"""Crossing runs of the lowpass macro."""
import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/lowpass.toml")
LIMITS = Path("signoff/lowpass.limits.toml")
CORES = 2

SHORTEST = ["opamp_loops", "comparator", "startup", "trim", "mode_change", "standby", "wake"]
OPAMPS = ["int1", "int2", "int3", "sum"]
TAILS = ["mt1", "mt2", "mt4", "mt3", "mt5"]
EXPECTED = {
    "opamp_loops": ["idd_ma", "pm_loop_deg", "pm_cm1_deg", "pm_cm2_deg", "gain_db", "fc_loop_mhz"],
    "comparator": ["flip_mv", "delay_ns"],
    "startup": ["cm_error_mv"],
    "trim": ["code", "bw_mhz", "atten_db", "ripple_db", "delay_spread_ns", "untrimmed_bw_mhz",
             "untrimmed_error_pct", "half_bw_mhz", "half_ratio", "half_atten_db", "half_ripple_db",
             "half_delay_spread_ns", "window_ns", "vref_window_mv", "vref_strobe_mv", "replica_tau_ns",
             "vref_kick_mv", "vref_margin_ns"],
    "mode_change": ["diff_settle_mv", "cm_settle_mv", "diff_peak_mv", "cm_peak_mv"],
    "im3": ["code", "im3_dbc"],
    "stability": ["pm_loop_deg", "pm_cm1_deg", "pm_cm2_deg"],
    "stability_half": ["half_pm_loop_deg", "half_pm_cm1_deg", "half_pm_cm2_deg"],
    "headroom": [f"{mode}headroom_{opamp}_{tail}_mv" for mode in ("", "half_") for opamp in OPAMPS for tail in TAILS],
    "standby": ["standby_ua", "iref_mv", "sleep_mv", "comp_out_rail_mv"],
    "wake": [f"{mode}wake_{signal}_{unit}" for mode in ("", "half_") for signal in ("diff", "cm") for unit in ("mv", "ns")],
}
LAST_CODE = 31

# Corners of passives against transistors, added to a copy of the limits. res_high_po has a
# positive temperature coefficient in the kit's model (tc1 = 0.514e-3), so the RC product is
# lowest at -40 C and highest at 85 C.
EXTRA_CORNERS = {
    "ss_hot_high": {"process": "ss", "vdd": 1.7, "temp": 85, "res": "high", "cap": "high"},
    "ff_cold_low": {"process": "ff", "vdd": 1.7, "temp": -40, "res": "low", "cap": "low"},
    # Slow transistors against the lowest RC. At -40 C the RC product is at its bottom, so the search
    # runs to the far end of the code range, and ss at -40 C and 1.7 V has the highest thresholds at
    # the lowest supply, so the stacked stage has the least headroom while the filter asks it for
    # the most bandwidth.
    "ss_cold_low": {"process": "ss", "vdd": 1.7, "temp": -40, "res": "low", "cap": "low"},
    # Fast transistors against the highest RC. At 85 C the RC product is at its top, so the search
    # runs to the other end of the code range, and ff at 85 C and 1.9 V is where the CI corners
    # already give the opamp its least IM3 and output common-mode margin, now with the heaviest
    # capacitive load.
    "ff_hot_high": {"process": "ff", "vdd": 1.9, "temp": 85, "res": "high", "cap": "high"},
}


@dataclass
class Crossing:
    name: str
    corner: str
    at: list = field(default_factory=list)
    benches: list = field(default_factory=lambda: list(SHORTEST))
    samples: bool = False
    schematic_benches: list = field(default_factory=list)

    @property
    def extra(self):
        return self.corner in EXTRA_CORNERS


# The comparator sees the replica, never the macro's inputs, so its deck has no vincm and signoff
# refuses to set one there. Its ss_cold figures come from the plain ss_cold crossing.
INPUT_BENCHES = ["opamp_loops", "startup", "trim", "im3", "stability", "stability_half"]

CROSSINGS = [
    Crossing("ss_cold", "ss_cold"),
    Crossing("ff_hot_1v7", "ff_hot", at=["vdd=1.7"]),
    Crossing("ss_hot_high", "ss_hot_high", samples=True),
    Crossing("ff_cold_low", "ff_cold_low", samples=True),
    Crossing("ss_cold_low", "ss_cold_low"),
    Crossing("ff_hot_high", "ff_hot_high"),
    Crossing("ss_cold_vincm_0v70", "ss_cold", at=["vincm=0.7"], benches=INPUT_BENCHES,
             schematic_benches=["headroom"]),
    Crossing("ss_cold_vincm_0v80", "ss_cold", at=["vincm=0.8"], benches=INPUT_BENCHES,
             schematic_benches=["headroom"]),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?$")
ROW = re.compile(r"^row (\w+), ([^:]+?): (.*)$")


@dataclass
class Result:
    crossing: str
    where: str
    bench: str
    figure: str
    least: str = ""
    greatest: str = ""
    sigma: str = ""
    status: str = ""


def parse_output(text, benches):
    """Figures, crashes and row verdicts from the output of one signoff sim."""
    figures, crashes, rows = [], [], {}
    for line in text.splitlines():
        found = ROW.match(line)
        if found:
            rows[found.group(1)] = (found.group(2), found.group(3))
            continue
        head, colon, body = line.partition(": ")
        words = head.split(" ", 1)
        if not colon or len(words) != 2 or words[0] not in benches:
            continue
        bench, where = words
        items = [FIGURE.match(item) for item in body.split(", ")]
        if all(items):
            for item in items:
                name, least, greatest, sigma = item.groups()
                figures.append((bench, where, name, least, greatest or least, sigma or ""))
        else:
            crashes.append((bench, where, body))
    return figures, crashes, rows


def is_mismatch(where):
    return "mismatch" in where or "sample" in where


def row_verdict(limits, rows, bench, name, where):
    """Status that signoff gave the rows judging this figure, or an empty string where none does."""
    judged = [spec for spec in limits.get("spec", []) if spec.get("figure") == f"{bench}.{name}"
              and ("samples" in spec) == is_mismatch(where) and "statistic" not in spec]
    missed, met, measured = [], [], []
    for spec in judged:
        if spec["name"] not in rows:
            continue
        status = rows[spec["name"]][0]
        if status.startswith("met"):
            met.append(spec["name"])
        elif status.startswith("measured"):
            measured.append(spec["name"])
        else:
            missed.append(spec["name"])
    if missed:
        return "MISSED " + " ".join(missed)
    if met:
        return "met"
    if measured:
        return "measured"
    return ""


def collect(crossing, text, benches, limits, samples):
    """Table rows of one run, with a failure for every expected figure that was not printed."""
    figures, crashes, rows = parse_output(text, benches)
    results, crashed = [], False
    printed = set()
    for bench, where, name, least, greatest, sigma in figures:
        status = row_verdict(limits, rows, bench, name, where)
        # flag a search that ran out of range
        if name == "code":
            inside = float(least) >= 1 and float(greatest) <= LAST_CODE - 1
            status = ("met" if inside else "MISSED") + f" code range 1 to {LAST_CODE - 1}"
        results.append(Result(crossing, where, bench, name, least, greatest, sigma, status))
        printed.add((bench, is_mismatch(where), name))
    for bench, where, message in crashes:
        crashed = True
        results.append(Result(crossing, where, bench, "-", status=f"FAIL crashed: {message[:160]}"))

    # mark what no run printed
    expected = [(bench, False) for bench in benches]
    if samples:
        expected.append(("trim", True))
    for bench, mismatch in expected:
        for name in EXPECTED[bench]:
            if (bench, mismatch, name) not in printed:
                crashed = True
                where = "mismatch" if mismatch else "nominal"
                results.append(Result(crossing, where, bench, name, status="FAIL not made"))
    return results, crashed


def write_limits_copy(folder):
    """The configuration and limits with the crossing corners, under build/ and never committed."""
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / LIMITS.name
    config = folder / CONFIG.name
    corners = []
    for name, settings in EXTRA_CORNERS.items():
        corners += ["", "[[corner]]", f'name = "{name}"']
        corners += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                    for key, value in settings.items()]
    limits.write_text(f"# Written by tools/crossings.py: {LIMITS} with the crossing corners added\n"
                      + LIMITS.read_text() + "\n".join(corners) + "\n")
    text = CONFIG.read_text()
    include = f'include = "{LIMITS}"'
    if include not in text:
        raise SystemExit(f"crossings: {CONFIG} does not include {LIMITS}")
    config.write_text(f"# Written by tools/crossings.py from {CONFIG}\n"
                      + text.replace(include, f'include = "{limits}"'))
    return config


TRUNCATED = re.compile(r"^(\w+) ([^:]+): .* and \d+ more$")
LOGGED = re.compile(rf"^(\w+) = ({NUMBER})\s*$")


def logged_figures(folder, bench):
    """Every figure that a nominal run of the bench printed into its own log, in order."""
    runs = [path for path in sorted((folder / "spec" / bench).glob("*"))
            if path.is_dir() and "sample" not in path.name]
    if len(runs) != 1:
        return []
    figures = []
    for name in ("run.log", "command.log"):
        log = runs[0] / name
        if log.is_file():
            figures += [found.groups() for found in map(LOGGED.match, log.read_text().splitlines()) if found]
    return figures


def complete_lines(output, folder):
    """The output with each summary line that signoff cut short ('and N more') written out whole from
    its run's own log. A line that the log cannot complete is left as it was, and fails as a crash."""
    lines = []
    for line in output.splitlines():
        found = TRUNCATED.match(line)
        figures = logged_figures(folder, found.group(1)) if found else []
        if figures:
            line = f"{found.group(1)} {found.group(2)}: " + ", ".join(f"{name}={value}" for name, value in figures)
        lines.append(line)
    return "\n".join(lines)


def simulate(command, log):
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + output)
    return output, result.returncode, time.monotonic() - started


def run_crossing(crossing, copy, runs, logs, limits):
    config = copy if crossing.extra else CONFIG
    groups = [(crossing.benches, False)]
    if crossing.schematic_benches:
        groups.append((crossing.schematic_benches, True))
    results, crashed = [], False
    for benches, schematic in groups:
        suffix = "_schematic" if schematic else ""
        command = ["signoff", "sim", str(config), *benches, "--corner", crossing.corner, "-j", str(CORES),
                   "--out", str(runs / f"{crossing.name}{suffix}")]
        for setting in crossing.at:
            command += ["--at", setting]
        if schematic:
            command.append("--schematic")
        if not crossing.samples:
            command += ["--samples", "0"]
        print(f"crossings: {crossing.name}: {' '.join(command)}", flush=True)
        output, code, seconds = simulate(command, logs / f"{crossing.name}{suffix}.log")
        output = complete_lines(output, runs / f"{crossing.name}{suffix}")
        rows, failed = collect(crossing.name, output, benches, limits, crossing.samples)
        if code not in (0, 1):
            failed = True
            rows.append(Result(crossing.name, "-", " ".join(benches), "-",
                               status=f"FAIL signoff exit {code}"))
        print(f"crossings: {crossing.name}: exit {code} after {seconds / 60:.1f} min"
              + (", a run crashed" if failed else ""), flush=True)
        results += rows
        crashed |= failed
    return results, crashed


def value_text(result):
    if not result.least:
        return ""
    text = result.least if result.least == result.greatest else f"{result.least}..{result.greatest}"
    return f"{text} (sigma {result.sigma})" if result.sigma else text


def table(results):
    header = ("crossing", "where", "bench", "figure", "value", "status")
    lines = [header] + [(r.crossing, r.where, r.bench, r.figure, value_text(r), r.status or "-")
                        for r in results]
    widths = [max(len(line[k]) for line in lines) for k in range(len(header) - 1)]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[-1]
                     for line in lines)


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossing corners.")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"), help="results and logs")
    parser.add_argument("--runs", type=Path, help="signoff run folders (default OUT/runs)")
    parser.add_argument("--only", nargs="+", choices=[c.name for c in CROSSINGS], help="these crossings")
    args = parser.parse_args()
    runs = args.runs or args.out / "runs"
    logs = args.out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    limits = tomllib.loads(LIMITS.read_text())

    # write the copy with the extra corners
    copy = write_limits_copy(args.out)

    # run every crossing
    results, crashed = [], []
    started = time.monotonic()
    for crossing in CROSSINGS:
        if args.only and crossing.name not in args.only:
            continue
        rows, failed = run_crossing(crossing, copy, runs, logs, limits)
        results += rows
        if failed:
            crashed.append(crossing.name)

    # write the results
    with open(args.out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "where", "bench", "figure", "least", "greatest", "sigma", "status"])
        for r in results:
            writer.writerow([r.crossing, r.where, r.bench, r.figure, r.least, r.greatest, r.sigma, r.status])
    text = table(results)
    (args.out / "table.txt").write_text(text + "\n")
    print(text)
    print(f"crossings: {len(results)} rows in {args.out / 'results.csv'}, "
          f"{(time.monotonic() - started) / 60:.1f} min")
    if crashed:
        sys.exit(f"crossings: a run crashed or left figures unmade in {', '.join(crashed)}")


if __name__ == "__main__":
    main()
