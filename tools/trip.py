#!/usr/bin/env python3
"""Trip of the trim search over corners."""
import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.crossings import CONFIG, EXTRA_CORNERS, parse_output, simulate, write_limits_copy  # noqa: E402

BENCH = "trip"
FIGURES = ["code", "bw_mhz", "trip_window_ns", "crossing_ns", "lag_pct", "release_mv", "trip_bw_mhz",
           "replica_trip_bw_mhz"]

# name, corner, settings; the crossings' own corners come from their copy of the limits
CI_CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNERS = [(name, name, []) for name in CI_CORNERS] + [("ff_hot_1v7", "ff_hot", ["vdd=1.7"])]
CORNERS += [(name, name, []) for name in EXTRA_CORNERS]


class TripError(ValueError):
    pass


def figures(name, text):
    """The trip bench's figures from one signoff sim, every one of them or a TripError."""
    found, crashes, _ = parse_output(text, [BENCH])
    if crashes:
        raise TripError(f"{name}: the bench crashed: {crashes[0][2][:200]}")
    values = {}
    for _, _, figure, least, greatest, _ in found:
        if least != greatest:
            raise TripError(f"{name}: {figure} is a range, not one run's figure")
        values[figure] = float(least)
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise TripError(f"{name}: no {', '.join(missing)} printed")
    return values


def spread(results, figure, names):
    """Lowest and highest value of a figure over the named corners, and their spread in per cent of the mean."""
    values = {name: results[name][figure] for name in names}
    if len(values) < 2:
        raise TripError(f"a spread needs 2 corners or more, not {len(values)}")
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    mean = sum(values.values()) / len(values)
    if mean <= 0:
        raise TripError(f"{figure} has a mean of {mean:g}")
    return low, high, (values[high] - values[low]) / mean * 100


def run(name, corner, settings, config, runs, logs):
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(runs / name)]
    for setting in settings:
        command += ["--at", setting]
    print(f"trip: {name}: {' '.join(command)}", flush=True)
    output, code, seconds = simulate(command, logs / f"{name}.log")
    print(f"trip: {name}: exit {code} after {seconds / 60:.1f} min", flush=True)
    return output


def report(results, names):
    lines = ["  ".join(f"{text:>12}" for text in ["corner", *FIGURES])]
    for name in names:
        lines.append("  ".join(f"{text:>12}" for text in
                               [name, *(f"{results[name][figure]:.4g}" for figure in FIGURES)]))
    for label, group in (("CI corners", [n for n in names if n in CI_CORNERS]), ("every corner", names)):
        if len(group) < 2:
            continue
        for figure in ("trip_bw_mhz", "replica_trip_bw_mhz"):
            low, high, width = spread(results, figure, group)
            lines.append(f"{figure} over {label}: {results[low][figure]:.4g} ({low}) to "
                         f"{results[high][figure]:.4g} MHz ({high}), spread {width:.2f} %")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run the trip bench at the CI corners and the crossings.")
    parser.add_argument("--out", type=Path, default=Path("build/trip"), help="results and logs")
    parser.add_argument("--jobs", type=int, default=4, help="corners run at once, one thread each")
    parser.add_argument("--only", nargs="+", choices=[name for name, _, _ in CORNERS], help="these corners")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    runs, logs = args.out / "runs", args.out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    copy = write_limits_copy(args.out)
    chosen = [entry for entry in CORNERS if not args.only or entry[0] in args.only]

    # run every corner
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outputs = {name: pool.submit(run, name, corner, settings, CONFIG if corner in CI_CORNERS else copy,
                                     runs, logs)
                   for name, corner, settings in chosen}
    results, failed = {}, []
    for name, future in outputs.items():
        try:
            results[name] = figures(name, future.result())
        except TripError as error:
            print(f"trip: {error}", file=sys.stderr)
            failed.append(name)

    # write the results
    names = [name for name, _, _ in chosen if name in results]
    with open(args.out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", *FIGURES])
        for name in names:
            writer.writerow([name, *(results[name][figure] for figure in FIGURES)])
    if names:
        text = report(results, names)
        (args.out / "table.txt").write_text(text + "\n")
        print(text)
    print(f"trip: {len(names)} corners in {args.out / 'results.csv'}, {(time.monotonic() - started) / 60:.1f} min")
    if failed:
        sys.exit(f"trip: no figures from {', '.join(failed)}")


if __name__ == "__main__":
    main()
