#!/usr/bin/env python3
"""IM3 against tone amplitude and the in-band IIP3, on the fitted opamp model."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.im3 import RECORD, SETTLE, TONES, two_tone_deck  # noqa: E402
from benches.model import osdi_init  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spectrum import im3_dbc, third_order_intercept  # noqa: E402

# peak differential volts of each tone
AMPLITUDES = (0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3)
INTERCEPT_UP_TO = 0.1


def searched_code(run):
    """The code that the model bench's transistor search found, from its log."""
    log = Path(run) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    found = re.findall(r"^code = (\d+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{log} gives {len(found)} codes, not one")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench at one corner")
    parser.add_argument("--out", required=True, help="folder for this record's decks")
    args = parser.parse_args()
    init = osdi_init(Path.cwd())

    env = ngspice.Environment.from_run(args.run, args.out)
    code = searched_code(args.run)
    print(f"IM3 against amplitude, model opamps, {env.corner}, code {code}, tones at "
          f"{TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz, from {args.run}", flush=True)
    print("| Each tone (mV peak differential) | IM3 (dBc) |", flush=True)
    print("|---|---|", flush=True)
    results = []
    for amplitude in AMPLITUDES:
        ngspice.run(env.folder, "tones", two_tone_deck(env, code, amplitude), expect=["tones.dat"],
                    init=init)
        wave = ngspice.read_table(env.folder / "tones.dat")
        im3 = im3_dbc(wave["time"], wave["out"], SETTLE, RECORD, *TONES)
        results.append((amplitude, im3))
        print(f"| {amplitude * 1e3:g} | {im3:.1f} |", flush=True)

    # intercept from the small amplitudes
    low = [(amplitude, im3) for amplitude, im3 in results if amplitude <= INTERCEPT_UP_TO]
    intercept, slope = third_order_intercept(*zip(*low))
    print(f"IIP3 = {intercept:.3g} V peak differential per tone ({20 * math.log10(intercept):.1f} dBV), "
          f"from {len(low)} amplitudes up to {INTERCEPT_UP_TO * 1e3:g} mV, IM3 slope {slope:.2f} dB/dB",
          flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"im3_amplitude: {error}")
