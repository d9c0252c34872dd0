#!/usr/bin/env python3
"""Mode-change bench: half_bw raised and lowered with the inputs quiet, at codes 0 and 31."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import input_common_mode, macro  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.settling import settling_error  # noqa: E402

CODES = (0, 31)
RAISE, LOWER, END = 0.5e-6, 3.5e-6, 6.5e-6
EDGE = 2e-9
WAIT = 2e-6


def deck(env, code):
    vincm = input_common_mode()
    quiet = [f"vinp inp_drive 0 dc {vincm:g}", f"vinn inn_drive 0 dc {vincm:g}"]
    mode = (f"pwl(0 0 {RAISE:g} 0 {RAISE + EDGE:g} {{vdd}} {LOWER:g} {{vdd}} {LOWER + EDGE:g} 0)")
    return "\n".join([
        f"mode change at code {code}",
        macro(env, trim_on=False, fuse_code=code, source=quiet, half_bw=mode),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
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
                ngspice.progress(f"mode_change: code {code}, {signal} {error * 1e3:.3f} mV "
                                 f"{WAIT * 1e6:g} us after {change * 1e6:g} us")
                ngspice.figure(f"{signal}_settle_mv", error * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"mode_change: {error}")
