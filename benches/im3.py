#!/usr/bin/env python3
"""IM3 bench: trim search, then two tones at 4 and 5 MHz."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import input_common_mode, macro  # noqa: E402
from benches.trim import search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spectrum import im3_dbc  # noqa: E402

TONES = (4e6, 5e6)
AMPLITUDE = 0.15
SETTLE = 2e-6
RECORD = 1e-6


def two_tone_deck(env, code, amplitude=AMPLITUDE):
    # Each tone's amplitude is its peak differential value, split between the two sides. The sine's
    # own offset sets the common mode in the transient, because its dc value holds only at the
    # operating point.
    vincm = input_common_mode()
    side = amplitude / 2
    source = [
        f"vinp inp_tone 0 dc {vincm:g} sin({vincm:g} {side:g} {TONES[0]:g})",
        f"vinp2 inp_drive inp_tone sin(0 {side:g} {TONES[1]:g})",
        f"vinn inn_tone 0 dc {vincm:g} sin({vincm:g} {-side:g} {TONES[0]:g})",
        f"vinn2 inn_drive inn_tone sin(0 {-side:g} {TONES[1]:g})",
    ]
    return "\n".join([
        "two-tone intermodulation",
        macro(env, trim_on=False, fuse_code=code, source=source),
        ".options reltol=1e-4",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(outp) v(outn)",
        f"tran 0.5n {SETTLE + RECORD:g} 0 0.5n",
        "let out = v(outp) - v(outn)",
        "wrdata tones.dat out",
        ".endc", ".end",
    ])


def main():
    env = ngspice.Environment()
    ngspice.progress(f"im3: search at {env.corner}")
    code = search(env)["code"]
    ngspice.progress(f"im3: two tones at code {code}")
    ngspice.run(env.folder, "tones", two_tone_deck(env, code), expect=["tones.dat"])
    wave = ngspice.read_table(env.folder / "tones.dat")
    ngspice.figure("code", code)
    ngspice.figure("im3_dbc", im3_dbc(wave["time"], wave["out"], SETTLE, RECORD, *TONES))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"im3: {error}")
