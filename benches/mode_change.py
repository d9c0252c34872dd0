#!/usr/bin/env python3
"""Mode-change bench: half_bw raised and lowered under a DC differential input, at codes 0 and 31.

The input holds 300 mV across the filter, so the integrators hold charge when a bank's units
switch in and out; with both inputs at the common mode they would hold none, and no charge could
move. The settling rows judge the outputs 2 us after each change; the peak excursion from the
settled value is printed for the datasheet.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import held_input, macro  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.settling import peak_excursion, settling_error  # noqa: E402

CODES = (0, 31)
RAISE, LOWER, END = 0.5e-6, 3.5e-6, 6.5e-6
EDGE = 2e-9
WAIT = 2e-6
DIFFERENTIAL = 0.3  # V across the inputs, the two IM3 tones' combined peak


def deck(env, code):
    mode = (f"pwl(0 0 {RAISE:g} 0 {RAISE + EDGE:g} {{vdd}} {LOWER:g} {{vdd}} {LOWER + EDGE:g} 0)")
    return "\n".join([
        f"mode change at code {code}",
        macro(env, trim_on=False, fuse_code=code, source=held_input(DIFFERENTIAL), half_bw=mode),
        ".control",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save v(outp) v(outn)",
        f"tran 1n {END:g}",
        "let diff = v(outp) - v(outn)",
        "let cm = (v(outp) + v(outn)) / 2",
        f"wrdata mode_c{code}.dat diff cm",
        ".endc", ".end",
    ])


def main():
    env = ngspice.Environment()
    for code in CODES:
        ngspice.progress(f"mode_change: half_bw up at {RAISE * 1e6:g} us and down at {LOWER * 1e6:g} us, code {code}")
        ngspice.run(env.folder, f"mode_c{code}", deck(env, code), expect=[f"mode_c{code}.dat"])
        wave = ngspice.read_table(env.folder / f"mode_c{code}.dat")
        for change, end in ((RAISE, LOWER), (LOWER, END)):
            for signal in ("diff", "cm"):
                error = settling_error(wave["time"], wave[signal], change, WAIT, end)
                peak = peak_excursion(wave["time"], wave[signal], change, WAIT, end)
                ngspice.progress(f"mode_change: code {code}, {signal} {error * 1e3:.3f} mV "
                                 f"{WAIT * 1e6:g} us after {change * 1e6:g} us, peak {peak * 1e3:.1f} mV")
                ngspice.figure(f"{signal}_settle_mv", error * 1e3)
                ngspice.figure(f"{signal}_peak_mv", peak * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"mode_change: {error}")
