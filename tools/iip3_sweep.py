#!/usr/bin/env python3
"""In-band IIP3 sweep and figure of merit."""
import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.im3 import SETTLE, two_tone_deck  # noqa: E402
from benches.model import FULL, HALF, osdi_init  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.merit import (figure_of_merit, intercept_from_im3, intermodulation_snr_db, printed_figure,  # noqa: E402
                           rms_dbm, tone_dbm, worst)
from measure.response import MeasurementError  # noqa: E402
from measure.spectrum import im3_dbc  # noqa: E402
from tools.im3_amplitude import searched_code  # noqa: E402

CONFIG = Path("signoff/lowpass.toml")
ORDER = 3
SPACING = 1e6
# Tones on a 0.5 MHz grid 1 MHz apart repeat every 2 us. The lower tone starts at 1.5 MHz because
# below that its lower product falls on DC or on a tone.
RECORD = 2e-6
GRID = 0.5e6
FIRST_LOW_TONE = 1.5e6
AMPLITUDE = 0.1
# The worst pair is run again at half the amplitude. A pure third-order product gives the same
# intercept at both, so a larger gap means the sweep's amplitude is past the slope-3 region.
CHECK_LIMIT_DB = 1.0


class Mode:
    def __init__(self, half_bw, label, last_upper_tone, bandwidth, noise_bench, paper_fom, netlist, supply):
        self.half_bw = half_bw
        self.label = label
        count = round((last_upper_tone - SPACING - FIRST_LOW_TONE) / GRID) + 1
        self.low_tones = [FIRST_LOW_TONE + k * GRID for k in range(count)]
        self.bandwidth = bandwidth
        self.noise_bench = noise_bench
        self.paper_fom = paper_fom
        self.netlist = netlist
        self.supply = supply


# Each mode runs on the model card fitted at its own opamp bias, and takes the supply bench's
# current in that mode.
MODES = [
    Mode(0, "10 MHz", 10e6, "bw_mhz", "noise", 0.25e-15, FULL.netlist, "idd_ma"),
    Mode(1, "5 MHz", 5e6, "half_bw_mhz", "noise_half", 0.3e-15, HALF.netlist, "half_idd_ma"),
]


def bench_folder(runs, corner, bench):
    return Path(runs) / corner / bench / "spec" / bench / corner


def config_benches():
    if not CONFIG.is_file():
        raise MeasurementError(f"{CONFIG} is missing; run from the project's root")
    with CONFIG.open("rb") as handle:
        return {bench.get("name") for bench in tomllib.load(handle).get("bench", [])}


def bench_figure(runs, corner, bench, name):
    return printed_figure(bench_folder(runs, corner, bench) / "command.log", name)


def supply_voltage(deck):
    found = set(re.findall(r"^\.param vdd=([-+0-9.eE]+)\s*$", deck, re.MULTILINE))
    if len(found) != 1:
        raise MeasurementError(f"the supply deck sets vdd {len(found)} ways, not one")
    return float(found.pop())


def supply_power(runs, corner, mode):
    """Supply power in watts in the given mode, from the supply bench's run."""
    folder = bench_folder(runs, corner, "supply")
    deck_path = folder / "run.sp"
    if not deck_path.is_file():
        raise MeasurementError(f"{deck_path} is missing; run the supply bench there first")
    vdd = supply_voltage(deck_path.read_text())
    return printed_figure(folder / "run.log", mode.supply) * 1e-3 * vdd


def model_environment(run, mode, folder):
    """The model bench run's environment with the model card of the mode's opamp bias."""
    return ngspice.Environment.from_run(run, folder, mode.netlist)


def tone_pair(run, code, mode, low_tone, amplitude, folder, init):
    env = model_environment(run, mode, folder)
    tones = (low_tone, low_tone + SPACING)
    deck = two_tone_deck(env, code, amplitude, tones, RECORD, mode.half_bw)
    ngspice.run(env.folder, "tones", deck, expect=["tones.dat"], init=init)
    wave = ngspice.read_table(env.folder / "tones.dat")
    im3 = im3_dbc(wave["time"], wave["out"], SETTLE, RECORD, *tones)
    return {"low_tone": low_tone, "amplitude": amplitude, "im3": im3,
            "intercept": intercept_from_im3(amplitude, im3)}


def sweep(pool, runs, corner, mode, code, amplitude, out, init):
    run = bench_folder(runs, corner, "model")
    futures = [pool.submit(tone_pair, run, code, mode, low_tone, amplitude,
                           Path(out) / corner / f"{mode.half_bw}_{low_tone / 1e6:g}", init)
               for low_tone in mode.low_tones]
    results = []
    for future in futures:
        result = future.result()
        results.append(result)
        print(f"iip3: {corner}, {mode.label} mode, tones {pair_text(result['low_tone'])} MHz: "
              f"IM3 {result['im3']:.1f} dBc, IIP3 {tone_dbm(result['intercept']):.1f} dBm", flush=True)
    return results


def pair_text(low_tone):
    return f"{low_tone / 1e6:g} and {(low_tone + SPACING) / 1e6:g}"


def merit_inputs(runs, corner, mode, code):
    """Noise, supply power and bandwidth of one corner and mode, and the failures among them."""
    def noise():
        return bench_figure(runs, corner, mode.noise_bench, "noise_uv") * 1e-6

    def power():
        return supply_power(runs, corner, mode)

    def bandwidth():
        return bench_figure(runs, corner, "trim", mode.bandwidth) * 1e6

    inputs, failures = {}, []
    benches = ["trim", mode.noise_bench]
    readers = [("noise", noise), ("power", power), ("bandwidth", bandwidth)]
    if mode.noise_bench not in config_benches():
        failures.append(f"{CONFIG} has no bench {mode.noise_bench}, so this mode has no integrated noise")
        benches, readers = benches[:1], readers[1:]
    for bench in benches:
        try:
            other = bench_figure(runs, corner, bench, "code")
            if other != code:
                failures.append(f"the {bench} bench searched code {other:g}, the model bench {code}")
        except MeasurementError as error:
            failures.append(str(error))
    for name, read in readers:
        try:
            inputs[name] = read()
        except MeasurementError as error:
            failures.append(str(error))
    return inputs, list(dict.fromkeys(failures))


def print_table(record, header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    record += lines + [""]
    print("\n".join(lines) + "\n", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds CORNER/BENCH, each the --out of one signoff sim")
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_hot"])
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="each tone's peak differential volts in the sweep")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="simulations at once")
    parser.add_argument("--out", required=True, help="folder for the sweep's decks")
    args = parser.parse_args()
    if not 0 < args.amplitude <= 0.3:
        parser.error("--amplitude must be above 0 and at most 0.3 V")
    record_path = Path(args.out) / "record.md"
    record_path.unlink(missing_ok=True)
    init = osdi_init(Path.cwd())
    codes = {corner: searched_code(bench_folder(args.runs, corner, "model")) for corner in args.corners}

    # sweep every corner and mode, then check each worst pair at half the amplitude
    worst_pairs, sweeps = {}, {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in args.corners:
            for mode in MODES:
                print(f"iip3: {corner}, {mode.label} mode, code {codes[corner]}, {len(mode.low_tones)} pairs "
                      f"of {args.amplitude * 1e3:g} mV peak differential each", flush=True)
                results = sweep(pool, args.runs, corner, mode, codes[corner], args.amplitude, args.out, init)
                sweeps[corner, mode.half_bw] = results
                worst_pairs[corner, mode.half_bw] = worst(results)
        checks = {}
        for (corner, half_bw), found in worst_pairs.items():
            checks[corner, half_bw] = pool.submit(
                tone_pair, bench_folder(args.runs, corner, "model"), codes[corner], MODES[half_bw],
                found["low_tone"], args.amplitude / 2, Path(args.out) / corner / f"{half_bw}_check", init)
        checks = {key: future.result() for key, future in checks.items()}

    # gather the figure of merit's inputs
    failures, inputs, incomplete = [], {}, set()
    for corner in args.corners:
        for mode in MODES:
            found, missing = merit_inputs(args.runs, corner, mode, codes[corner])
            inputs[corner, mode.half_bw] = found
            failures += [f"{corner}, {mode.label} mode: {text}" for text in missing]
            if missing:
                incomplete.add((corner, mode.half_bw))

    # print the sweep
    title = (f"IIP3 (dBm) on the model opamps, two tones {SPACING / 1e6:g} MHz apart of {args.amplitude * 1e3:g} mV "
             "peak differential each, from the rms tone across 50 Ohm")
    record = [title, ""]
    print(f"\n{title}\n", flush=True)
    columns = [(corner, mode) for mode in MODES for corner in args.corners]
    rows = []
    for low_tone in sorted({tone for mode in MODES for tone in mode.low_tones}):
        row = [pair_text(low_tone)]
        for corner, mode in columns:
            found = [r for r in sweeps[corner, mode.half_bw] if math.isclose(r["low_tone"], low_tone)]
            row.append(f"{tone_dbm(found[0]['intercept']):.1f}" if found else "")
        rows.append(row)
    print_table(record, ["Tones (MHz)", *(f"{corner}, {mode.label}" for corner, mode in columns)], rows)

    # print the worst pair of each corner and mode
    cases = [(corner, mode) for corner in args.corners for mode in MODES]
    rows = []
    for corner, mode in cases:
        found, check = worst_pairs[corner, mode.half_bw], checks[corner, mode.half_bw]
        gap = 20 * math.log10(check["intercept"] / found["intercept"])
        if abs(gap) > CHECK_LIMIT_DB:
            failures.append(f"{corner}, {mode.label} mode: the intercept at {check['amplitude'] * 1e3:g} mV "
                            f"differs by {gap:+.1f} dB, so {args.amplitude * 1e3:g} mV is past the slope-3 region")
            incomplete.add((corner, mode.half_bw))
        rows.append([corner, mode.label, str(codes[corner]), pair_text(found["low_tone"]), f"{found['im3']:.1f}",
                     f"{tone_dbm(found['intercept']):.1f}", f"{tone_dbm(check['intercept']):.1f}"])
    print_table(record, ["Corner", "Mode", "Code", "Worst tones (MHz)", "IM3 (dBc)", "IIP3 (dBm)",
                 f"IIP3 at {args.amplitude * 500:g} mV (dBm)"], rows)

    # print the figure of merit
    rows = []
    for corner, mode in cases:
        found = inputs[corner, mode.half_bw]
        iip3_dbm = tone_dbm(worst_pairs[corner, mode.half_bw]["intercept"])
        row = [corner, mode.label]
        if "noise" in found:
            row += [f"{found['noise'] * 1e6:.0f}", f"{rms_dbm(found['noise']):.1f}"]
        else:
            row += ["failed", "failed"]
        row.append(f"{found['power'] * 1e3:.2f}" if "power" in found else "failed")
        row.append(f"{found['bandwidth'] / 1e6:.2f}" if "bandwidth" in found else "failed")
        if "noise" in found:
            row.append(f"{intermodulation_snr_db(iip3_dbm, rms_dbm(found['noise'])):.1f}")
        else:
            row.append("failed")
        if (corner, mode.half_bw) not in incomplete:
            fom = figure_of_merit(found["power"], ORDER, found["bandwidth"], iip3_dbm, rms_dbm(found["noise"]))
            row.append(f"{fom * 1e15:.2f}")
        else:
            row.append("failed")
        row.append(f"{mode.paper_fom * 1e15:g}")
        rows.append(row)
    print_table(record, ["Corner", "Mode", "N (uV)", "N (dBm)", "P_d (mW)", "f_B (MHz)", "2/3 (IIP3 - N) (dB)",
                 "FOM (fJ)", "Paper's FOM (fJ)"], rows)

    record += [f"Failed: {text}" for text in failures]
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text("\n".join(record) + "\n")
    if failures:
        sys.exit("iip3_sweep: " + "\niip3_sweep: ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"iip3_sweep: {error}")
