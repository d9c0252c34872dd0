#!/usr/bin/env python3
"""IM3 bench: trim search, then two tones at 4 and 5 MHz, or at 2 and 2.5 MHz with half_bw."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import input_common_mode, macro  # noqa: E402
from benches.trim import search  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spectrum import im3_dbc  # noqa: E402

TONES = (4e6, 5e6)
HALF_TONES = (2e6, 2.5e6)
AMPLITUDE = 0.15
SETTLE = 2e-6
RECORD = 1e-6
# 0.5 MHz between the tones needs 2 us for whole periods of both
HALF_RECORD = 2e-6


def two_tone_deck(env, code, amplitude=AMPLITUDE, tones=TONES, record=RECORD, half_bw=0, step="0.5n"):
    # Each tone's amplitude is its peak differential value, split between the two sides. The sine's
    # own offset sets the common mode in the transient, because its dc value holds only at the
    # operating point.
    vincm = input_common_mode()
    side = amplitude / 2
    source = [
        f"vinp inp_tone 0 dc {vincm:g} sin({vincm:g} {side:g} {tones[0]:g})",
        f"vinp2 inp_drive inp_tone sin(0 {side:g} {tones[1]:g})",
        f"vinn inn_tone 0 dc {vincm:g} sin({vincm:g} {-side:g} {tones[0]:g})",
        f"vinn2 inn_drive inn_tone sin(0 {-side:g} {tones[1]:g})",
    ]
    return "\n".join([
        "two-tone intermodulation",
        macro(env, trim_on=False, fuse_code=code, source=source, half_bw=half_bw),
        ".options reltol=1e-4",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save v(outp) v(outn)",
        f"tran {step} {SETTLE + record:g} 0 {step}",
        "let out = v(outp) - v(outn)",
        "wrdata tones.dat out",
        ".endc", ".end",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--half-bw", action="store_true", help="the 5 MHz mode, tones at 2 and 2.5 MHz")
    args = parser.parse_args()
    tones, record = (HALF_TONES, HALF_RECORD) if args.half_bw else (TONES, RECORD)

    env = ngspice.Environment()
    ngspice.progress(f"im3: search at {env.corner}")
    code = search(env, short=True)["code"]
    ngspice.progress(f"im3: two tones at {tones[0] / 1e6:g} and {tones[1] / 1e6:g} MHz, code {code}, "
                     f"half_bw {int(args.half_bw)}")
    deck = two_tone_deck(env, code, tones=tones, record=record, half_bw=int(args.half_bw))
    ngspice.run(env.folder, "tones", deck, expect=["tones.dat"])
    wave = ngspice.read_table(env.folder / "tones.dat")
    ngspice.figure("code", code)
    ngspice.figure("im3_dbc", im3_dbc(wave["time"], wave["out"], SETTLE, record, *tones))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"im3: {error}")
