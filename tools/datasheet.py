#!/usr/bin/env python3
"""Datasheet plots from sign-off runs."""
import argparse
import io
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.im3 import RECORD, SETTLE, TONES  # noqa: E402
from benches.trim import ATTENUATION_AT, RIPPLE_FROM, RIPPLE_TO, response_name  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import (MeasurementError, attenuation_db, bandwidth_3db, group_delay,  # noqa: E402
                              group_delay_spread, interpolate_db)
from measure.spectrum import im3_dbc, resample, tone_amplitudes  # noqa: E402
from tools.mismatch import MismatchError, read_bandwidths, read_codes, report  # noqa: E402

GENERATOR = "tools/datasheet.py"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
MAX_BYTES = 80_000
SPECTRUM_POINTS = 4096
SPECTRUM_FLOOR_DBC = -140.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")

# half_bw low and high, each with its own figures, limit rows and line style
Mode = namedtuple("Mode", "half_bw prefix style")
MODES = (Mode(0, "", "-"), Mode(1, "half_", "--"))
RESPONSE_COLUMNS = ("frequency", "gain", "phase")
REFERENCE_PAPER = ("A High-IIP3 Third-Order Elliptic Filter With Current-Efficient Feedforward-Compensated Opamps, "
                   "Section VI")
# bandwidth in MHz and measured largest deviation of the in-band delay from its average in ns
REFERENCE_DELAY = ((17, 45), (8.5, 62))
# The spread is taken at the sweep's midpoints up to 0.85 f3, and the last of them lies above this
# fraction of f3, the band that the datasheet names
DELAY_BAND = 0.8


class DatasheetError(Exception):
    pass


def bench_folder(run, bench):
    """Corner and folder of the one nominal run of a bench in a signoff sim --out folder."""
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} is missing")
    spec = run / "spec" / bench
    if not spec.is_dir():
        raise DatasheetError(f"{run} holds no {bench} run ({spec} is missing)")
    corners = sorted(path.name for path in spec.iterdir() if path.is_dir() and "_sample_" not in path.name)
    if len(corners) != 1:
        raise DatasheetError(f"{spec} holds {len(corners)} corner folders, not 1: {', '.join(corners) or 'none'}")
    return corners[0], spec / corners[0]


def sample_count(folder):
    """Mismatch samples that ran beside a nominal run folder."""
    folder = Path(folder)
    return sum(1 for path in folder.parent.glob(f"{folder.name}_sample_*") if path.is_dir())


def read_figures(folder, names):
    """Figures that a command bench printed into its command.log, each exactly once."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    printed = {}
    for name, value in FIGURE.findall(path.read_text()):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if not values:
            raise DatasheetError(f"{path} holds no {name}; the run stopped before it printed its figures, "
                                 "or its bench predates that figure")
        if len(values) > 1:
            raise DatasheetError(f"{path}: {len(values)} lines of {name}, not 1")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = '{values[0]}' is not a number") from None
        if not np.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is not finite")
    return figures


def check_agrees(what, recomputed, printed, tolerance, path):
    if abs(recomputed - printed) > tolerance:
        raise DatasheetError(f"{path}: {what} is {recomputed:.4g} from the file, but the run printed "
                             f"{printed:.4g}; the folder is not one run")


def read_limits(config):
    """Limits of the rows that the plots mark, from a configuration and the files that it includes."""
    rows = {}
    pending = [config]
    while pending:
        path = ROOT / pending.pop()
        if not path.is_file():
            raise DatasheetError(f"configuration {path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        rows.update((row.get("name"), row) for row in data.get("spec", []))
    limits = {}
    marked = [(f"{mode.prefix}{name}", bound) for mode in MODES
              for name, bound in (("bandwidth", "min"), ("bandwidth", "max"), ("attenuation", "min"))]
    for name, bound in marked + [("im3", "max")]:
        value = rows.get(name, {}).get(bound)
        if not isinstance(value, (int, float)):
            raise DatasheetError(f"{config} gives the row {name} no {bound}")
        limits[f"{name}_{bound}"] = float(value)
    return limits


def sim_command(config, bench, corner, run, samples):
    return f"signoff sim {config} {bench} --corner {corner} --samples {samples} --out {run}"


def footnote(config, bench, runs, samples):
    """One line naming the runs behind a plot and the command that made them."""
    corners = [corner for corner, _ in runs]
    folders = [str(run) for _, run in runs]
    if len(runs) == 1:
        command = sim_command(config, bench, corners[0], folders[0], samples)
        return f"{bench} bench at {corners[0]}: {command}"
    patterns = {folder[:-len(corner)] + "C" if folder.endswith(corner) else folder
                for corner, folder in zip(corners, folders)}
    if len(patterns) == 1 and all(folder.endswith(corner) for corner, folder in zip(corners, folders)):
        command = sim_command(config, bench, "C", patterns.pop(), samples)
    else:
        command = sim_command(config, bench, "C", "RUN", samples) + " (RUN: " + ", ".join(folders) + ")"
    return f"{bench} bench at C = {', '.join(corners)}: {command}"


def relative_db(freq, gain_db):
    """Gain relative to its value at the lowest frequency of the sweep."""
    return np.asarray(gain_db, dtype=float) - interpolate_db(freq, gain_db, float(np.asarray(freq)[0]))


def spectrum_dbc(time, value, start, period, tones, points=SPECTRUM_POINTS):
    """Frequency and level in dBc of every bin over one period, against the stronger of the tones."""
    samples = resample(time, value, start, start + period, points)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / points
    carrier = max(tone_amplitudes(time, value, start, period, tones, points))
    if not carrier > 0:
        raise MeasurementError("the tones are missing from the record")
    freq = np.arange(len(amplitude)) / period
    level = 20 * np.log10(np.maximum(amplitude, carrier * 10 ** (SPECTRUM_FLOOR_DBC / 20)) / carrier)
    return freq[1:], level[1:]


def density_nv(density):
    """Noise density in V/sqrt(Hz) as nV/sqrt(Hz)."""
    density = np.asarray(density, dtype=float)
    if density.ndim != 1 or len(density) < 2 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise density must be finite, non-negative and two points or more")
    return density * 1e9


def integrated_uv(freq, density):
    """RMS noise in uV over the sweep, from a density in V/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    power = density_nv(density) ** 2 * 1e-18
    if freq.shape != power.shape or np.any(np.diff(freq) <= 0):
        raise MeasurementError("noise frequencies must rise and match the density")
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq)))) * 1e6


def load_mode(folder, code, mode, figures):
    """One mode's sweep at the searched code, checked against the figures that the run printed."""
    path = folder / response_name(code, mode.half_bw)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the trim bench writes it after its search")
    table = ngspice.read_table(path)
    missing = [name for name in RESPONSE_COLUMNS if name not in table]
    if missing:
        raise DatasheetError(f"{path} holds no {' or '.join(missing)} column")
    freq, gain, phase = (table[name] for name in RESPONSE_COLUMNS)

    # recompute the printed figures
    bandwidth = bandwidth_3db(freq, gain)
    stopband = ATTENUATION_AT[mode.half_bw]
    band = (RIPPLE_FROM, RIPPLE_TO * bandwidth)
    spread = group_delay_spread(freq, phase, *band)
    check_agrees(f"{mode.prefix}bw_mhz", bandwidth / 1e6, figures[f"{mode.prefix}bw_mhz"], 1e-3, path)
    check_agrees(f"{mode.prefix}atten_db", attenuation_db(freq, gain, stopband),
                 figures[f"{mode.prefix}atten_db"], 0.01, path)
    check_agrees(f"{mode.prefix}delay_spread_ns", spread * 1e9, figures[f"{mode.prefix}delay_spread_ns"], 0.01, path)

    # keep the delay over the band of the spread, which must reach the band that the datasheet names
    midpoints, delay = group_delay(freq, phase)
    inside = (midpoints >= band[0]) & (midpoints <= band[1])
    reach = midpoints[inside].max() / bandwidth
    if reach < DELAY_BAND:
        raise DatasheetError(f"{path}: the group delay's last midpoint lies at {reach:.3f} f3, "
                             f"short of the {DELAY_BAND:g} f3 that the datasheet names")
    return {"mode": mode, "freq": freq, "gain": relative_db(freq, gain), "bandwidth": bandwidth,
            "stopband": stopband, "attenuation": figures[f"{mode.prefix}atten_db"], "delay_freq": midpoints[inside],
            "delay": delay[inside], "spread": spread}


def load_response(runs):
    loaded = []
    names = ["code"] + [f"{mode.prefix}{name}" for mode in MODES
                        for name in ("bw_mhz", "atten_db", "delay_spread_ns")]
    for run in runs:
        corner, folder = bench_folder(run, "trim")
        ngspice.progress(f"datasheet: reading the response in both modes at {corner} from {run}")
        figures = read_figures(folder, names)
        code = int(figures["code"])
        modes = [load_mode(folder, code, mode, figures) for mode in MODES]
        loaded.append({"corner": corner, "run": run, "samples": sample_count(folder), "modes": modes, **figures})
    corners = [entry["corner"] for entry in loaded]
    if len(set(corners)) != len(corners):
        raise DatasheetError(f"the response runs repeat a corner: {', '.join(corners)}")
    if len({entry["samples"] for entry in loaded}) != 1:
        raise DatasheetError("the response runs hold different numbers of mismatch samples")
    return loaded


def load_im3(run):
    corner, folder = bench_folder(run, "im3")
    ngspice.progress(f"datasheet: reading the two-tone record at {corner} from {run}")
    figures = read_figures(folder, ["code", "im3_dbc"])
    wave = ngspice.read_table(folder / "tones.dat")
    check_agrees("IM3 in dBc", im3_dbc(wave["time"], wave["out"], SETTLE, RECORD, *TONES), figures["im3_dbc"],
                 0.01, folder / "tones.dat")
    freq, level = spectrum_dbc(wave["time"], wave["out"], SETTLE, RECORD, TONES)
    return {"corner": corner, "run": run, "samples": sample_count(folder), "freq": freq, "level": level,
            **figures}


def load_noise(run):
    corner, folder = bench_folder(run, "noise")
    ngspice.progress(f"datasheet: reading the noise density at {corner} from {run}")
    figures = read_figures(folder, ["code", "noise_uv"])
    table = ngspice.read_table(folder / "density.dat")
    freq, density = table["frequency"], table["onoise_spectrum"]
    # ngspice integrates on its own grid, so allow it 1 %
    check_agrees("the integrated noise in uV", integrated_uv(freq, density), figures["noise_uv"],
                 0.01 * figures["noise_uv"], folder / "density.dat")
    return {"corner": corner, "run": run, "samples": sample_count(folder), "freq": freq,
            "density": density_nv(density), **figures}


def load_mismatch(run, samples):
    ngspice.progress(f"datasheet: reading {samples} mismatch samples from {run}")
    if not Path(run).is_dir():
        raise DatasheetError(f"run folder {run} is missing; run make mismatch")
    bandwidth, code, _ = report(run, samples)
    values = read_bandwidths(run)
    codes = read_codes(run, sorted(values))
    corners = sorted({corner for corner, _ in values})
    if len(corners) != 1:
        raise DatasheetError(f"{run} holds samples at {len(corners)} corners, not 1")
    by_code = {}
    for sample, value in sorted(values.items()):
        by_code.setdefault(codes[sample], []).append(value)
    return {"corner": corners[0], "run": run, "by_code": dict(sorted(by_code.items())), "bandwidth": bandwidth,
            "code": code, "samples": samples}


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.17)
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axes.tick_params(labelsize=8)
    return figure, axes


def log_frequency_axis(axes, ticks):
    axes.set_xscale("log")
    axes.set_xlim(ticks[0], ticks[-1])
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Frequency (MHz)", fontsize=9)


def render(figure, title, note, runs):
    """PNG bytes of a finished figure, with the footnote and the generator's text chunks."""
    figure.suptitle(title, fontsize=10, y=0.975)
    figure.text(0.01, 0.012, note, fontsize=6, color="0.35", ha="left", va="bottom")
    metadata = {"Title": title, "Software": GENERATOR, "Source": note,
                "Comment": f"generated by {GENERATOR} from " + ", ".join(str(run) for run in runs)}
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata=metadata)
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > MAX_BYTES:
        raise DatasheetError(f"the plot '{title}' is {len(data)} bytes, over {MAX_BYTES}")
    return data


def plot_response(loaded, config, limits):
    figure, axes = new_figure()
    axes.axhline(-3, color="0.4", linewidth=0.7, linestyle=":")
    legend = {mode: [] for mode in MODES}

    # shade each mode's band limits
    for mode, shade in zip(MODES, ("0.80", "0.90")):
        band = (limits[f"{mode.prefix}bandwidth_min"], limits[f"{mode.prefix}bandwidth_max"])
        span = axes.axvspan(*band, color=shade, zorder=0)
        legend[mode].append((span, f"{band[0]:g} to {band[1]:g} MHz"))

    # draw both modes of each corner in one colour, with the stopband point
    for colour, entry in zip(COLOURS, loaded):
        for sweep in entry["modes"]:
            mode = sweep["mode"]
            (line,) = axes.plot(sweep["freq"] / 1e6, sweep["gain"], color=colour, linewidth=1.1,
                                linestyle=mode.style)
            axes.plot([sweep["stopband"] / 1e6], [-sweep["attenuation"]], marker="o", color=colour, markersize=3.5,
                      linestyle="none")
            legend[mode].append((line, f"{entry['corner']}, code {entry['code']:.0f}: "
                                       f"{sweep['bandwidth'] / 1e6:.2f} MHz, {sweep['attenuation']:.1f} dB"))

    # mark the attenuation limits
    for mode in MODES:
        stopband = ATTENUATION_AT[mode.half_bw] / 1e6
        minimum = limits[f"{mode.prefix}attenuation_min"]
        (mark,) = axes.plot([stopband], [-minimum], marker="v", color="tab:red", markersize=7, linestyle="none")
        legend[mode].append((mark, f"at least {minimum:g} dB at {stopband:g} MHz"))

    log_frequency_axis(axes, [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100])
    axes.set_ylim(-70, 5)
    axes.set_ylabel("Gain relative to DC (dB)", fontsize=9)
    handles, labels = zip(*(item for mode in MODES for item in legend[mode]))
    axes.legend(handles, labels, fontsize=6.5, loc="lower left", handlelength=2.5)
    runs = [(entry["corner"], entry["run"]) for entry in loaded]
    return render(figure, "Filter response after trim, 10 MHz mode solid, 5 MHz mode dashed",
                  footnote(config, "trim", runs, loaded[0]["samples"]), [run for _, run in runs])


def plot_group_delay(loaded, config):
    figure, axes = new_figure()
    figure.subplots_adjust(bottom=0.27)
    legend = {mode: [] for mode in MODES}

    # draw each mode over its own band
    for colour, entry in zip(COLOURS, loaded):
        for sweep in entry["modes"]:
            mode = sweep["mode"]
            (line,) = axes.plot(sweep["delay_freq"] / 1e6, sweep["delay"] * 1e9, color=colour, linewidth=1.1,
                                linestyle=mode.style)
            legend[mode].append((line, f"{entry['corner']}, code {entry['code']:.0f}: spread "
                                       f"{sweep['spread'] * 1e9:.1f} ns"))

    log_frequency_axis(axes, [0.1, 0.2, 0.5, 1, 2, 5, 10])
    highest = max(sweep["delay"].max() for entry in loaded for sweep in entry["modes"]) * 1e9
    axes.set_ylim(0, 20 * np.ceil(highest / 20) + 40)
    axes.set_ylabel("Group delay (ns)", fontsize=9)
    handles, labels = zip(*(item for mode in MODES for item in legend[mode]))
    axes.legend(handles, labels, fontsize=6.5, loc="upper left", ncol=len(MODES), handlelength=2.5)

    # compare with the reference filter, whose figure is a deviation from the average
    reference = " and ".join(f"{delay:g} ns at {bandwidth:g} MHz" for bandwidth, delay in REFERENCE_DELAY)
    note = (f"Each spread is the largest minus the smallest delay from {RIPPLE_FROM / 1e6:g} MHz to "
            f"{DELAY_BAND:g} f3 of its mode. The reference filter's measured largest deviation of the in-band delay "
            f"from its average is {reference} ({REFERENCE_PAPER}).")
    figure.text(0.01, 0.06, textwrap.fill(note, 125), fontsize=6.5, ha="left", va="bottom")
    runs = [(entry["corner"], entry["run"]) for entry in loaded]
    return render(figure, "Group delay after trim, 10 MHz mode solid, 5 MHz mode dashed",
                  footnote(config, "trim", runs, loaded[0]["samples"]), [run for _, run in runs])


def plot_im3(loaded, config, limits):
    figure, axes = new_figure()
    freq, level = loaded["freq"] / 1e6, loaded["level"]
    shown = freq <= 20
    axes.vlines(freq[shown], SPECTRUM_FLOOR_DBC, level[shown], color="tab:blue", linewidth=1.5)
    axes.plot(freq[shown], level[shown], "o", color="tab:blue", markersize=3)
    axes.axhline(limits["im3_max"], color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(20.3, limits["im3_max"] + 2, f"limit {limits['im3_max']:g} dBc", fontsize=7, color="tab:red",
              ha="right", va="bottom")
    # label the lower tone and product on their left, the upper ones on their right
    low, high = sorted(TONES)
    marks = [(low, f"{low / 1e6:.0f} MHz tone", "right"), (high, f"{high / 1e6:.0f} MHz tone", "left"),
             (2 * low - high, "2f1 - f2", "right"), (2 * high - low, "2f2 - f1", "left")]
    for frequency, name, side in marks:
        at = int(np.argmin(np.abs(freq - frequency / 1e6)))
        if level[at] <= SPECTRUM_FLOOR_DBC:
            value = f"below {SPECTRUM_FLOOR_DBC:.0f} dBc"
        else:
            value = f"{round(level[at], 1) + 0.0:.1f} dBc"
        axes.annotate(f"{name}\n{value}", (freq[at], level[at]), textcoords="offset points",
                      xytext=(-5 if side == "right" else 5, 2), ha=side, va="bottom", fontsize=7)
    axes.set_xlim(0, 20.5)
    axes.set_ylim(max(SPECTRUM_FLOOR_DBC, 20 * np.floor(level[shown].min() / 20) - 10), 15)
    axes.set_xlabel("Frequency (MHz)", fontsize=9)
    axes.set_ylabel("Output level (dBc)", fontsize=9)
    title = (f"Two-tone output spectrum at {loaded['corner']}, code {loaded['code']:.0f}: "
             f"IM3 {loaded['im3_dbc']:.1f} dBc")
    runs = [(loaded["corner"], loaded["run"])]
    return render(figure, title, footnote(config, "im3", runs, loaded["samples"]), [loaded["run"]])


def plot_noise(loaded, config):
    figure, axes = new_figure()
    axes.plot(loaded["freq"] / 1e6, loaded["density"], color="tab:blue", linewidth=1.2)
    log_frequency_axis(axes, [0.1, 0.2, 0.5, 1, 2, 5, 10, 20])
    axes.set_ylim(0, max(loaded["density"]) * 1.15)
    axes.set_ylabel("Differential output noise (nV/\u221aHz)", fontsize=9)
    title = (f"Output noise density at {loaded['corner']}, code {loaded['code']:.0f}: "
             f"{loaded['noise_uv']:.0f} uV rms, 0.1 to 20 MHz")
    runs = [(loaded["corner"], loaded["run"])]
    return render(figure, title, footnote(config, "noise", runs, loaded["samples"]), [loaded["run"]])


def plot_mismatch(loaded, config, limits):
    figure, axes = new_figure()
    bandwidth = loaded["bandwidth"]
    band = (limits["bandwidth_min"], limits["bandwidth_max"])
    edges = np.arange(band[0] - 0.1, band[1] + 0.1 + 1e-9, 0.025)
    by_code = loaded["by_code"]
    axes.hist(list(by_code.values()), bins=edges, stacked=True, color=COLOURS[:len(by_code)],
              edgecolor="white", linewidth=0.5,
              label=[f"code {code}: {len(values)} samples" for code, values in by_code.items()])
    for limit in band:
        axes.axvline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(band[0], 0.98, f" limit {band[0]:g} MHz", transform=axes.get_xaxis_transform(), fontsize=7,
              color="tab:red", ha="left", va="top")
    axes.text(band[1], 0.98, f"limit {band[1]:g} MHz ", transform=axes.get_xaxis_transform(), fontsize=7,
              color="tab:red", ha="right", va="top")
    summary = (f"mean {bandwidth['mean']:.3f} MHz, sigma {bandwidth['sigma'] * 1e3:.0f} kHz\n"
               f"mean \u00b1 3 sigma: {bandwidth['mean-3sigma']:.2f} to {bandwidth['mean+3sigma']:.2f} MHz")
    axes.text(0.03, 0.88, summary, transform=axes.transAxes, fontsize=7, ha="left", va="top")
    axes.legend(fontsize=7, loc="upper right", bbox_to_anchor=(0.97, 0.90))
    axes.set_xlim(edges[0], edges[-1])
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("Bandwidth after trim (MHz)", fontsize=9)
    axes.set_ylabel("Samples", fontsize=9)
    title = f"Bandwidth after trim, {loaded['samples']} mismatch samples at {loaded['corner']}"
    runs = [(loaded["corner"], loaded["run"])]
    return render(figure, title, footnote(config, "trim", runs, loaded["samples"]), [loaded["run"]])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders.")
    parser.add_argument("--response", type=Path, nargs="+", required=True, help="trim runs, one for each corner")
    parser.add_argument("--im3", type=Path, required=True, help="im3 run")
    parser.add_argument("--noise", type=Path, required=True, help="noise run")
    parser.add_argument("--mismatch", type=Path, required=True, help="trim run with mismatch samples")
    parser.add_argument("--samples", type=int, default=30, help="samples that the mismatch run must hold")
    parser.add_argument("--config", default="signoff/lowpass.toml", help="configuration that the runs used")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)
    if not args.out.is_dir():
        sys.exit(f"datasheet: output folder {args.out} is missing")

    # read every run before a file is written
    try:
        limits = read_limits(args.config)
        response = load_response(args.response)
        plots = {
            "response": plot_response(response, args.config, limits),
            "group_delay": plot_group_delay(response, args.config),
            "im3": plot_im3(load_im3(args.im3), args.config, limits),
            "noise": plot_noise(load_noise(args.noise), args.config),
            "mismatch": plot_mismatch(load_mismatch(args.mismatch, args.samples), args.config, limits),
        }
    except (DatasheetError, MeasurementError, MismatchError) as error:
        sys.exit(f"datasheet: {error}")

    # write the plots
    for name, data in plots.items():
        path = args.out / f"datasheet_{name}.png"
        partial = path.with_suffix(".png.partial")
        partial.write_bytes(data)
        partial.replace(path)
        print(f"datasheet: wrote {path} ({len(data) / 1000:.0f} kB)", flush=True)


if __name__ == "__main__":
    main()
