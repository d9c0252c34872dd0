#!/usr/bin/env python3
"""Replica noise bench: the noise that the replica stores with its offset when its reset opens.

While the replica is held, each storage capacitor sits between an opamp input (gp, gn) and a
summing node (sp, sn), and holds their difference. The reset's opening samples the noise of the
differential stored voltage, (gp - gn) - (sp - sn), with its whole bandwidth. Transient devices
are silent in ngspice, so the bench takes that voltage's density in .noise with the replica held
and integrates it from 1 Hz to 10 GHz, beyond the follower's and the clamp's bandwidths. The
stored noise acts as a replica offset, which moves the trip through the integrated current alone:
(vref + v)/R, so the trip's sigma is the stored sigma over the reference.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import trim_branch  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

CODE = 12


def circuit(env):
    stored = "v(xdut.gp) - v(xdut.gn) - v(xdut.sp) + v(xdut.sn)"
    return "\n".join([
        f".include {env.root / 'circuits' / 'replica.spice'}",
        *trim_branch(env, CODE, "vrefp vrefn", comparator=None),
        f"bstored stored 0 v = {stored}",
    ])


def deck(env):
    # The held replica's operating point takes gmin stepping, which the noise analysis does not
    # repeat, so it starts beside the point that a plain op found.
    held = circuit(env)
    return "\n".join([
        f"replica held at code {CODE}",
        held,
        ngspice.nodesets(env.folder, "held_op", held),
        "* .noise needs an input source with an AC value; this one drives nothing of the circuit",
        "vnoise_input noise_input 0 dc 0 ac 1",
        "rnoise_input noise_input 0 1k",
        ".control",
        "op",
        "let vref_v = v(vrefp) - v(vrefn)",
        "print vref_v",
        "noise v(stored) vnoise_input dec 20 1 10G",
        "setplot noise2",
        "print onoise_total",
        ".endc", ".end",
    ])


def stored_noise(log):
    """The stored noise in volts and the trip's sigma in per cent, from the deck's log."""
    found = ngspice.printed(log, ("onoise_total", "vref_v"), "the held replica")
    if not found["vref_v"] > 0:
        raise MeasurementError(f"the reference reads {found['vref_v']:g} V")
    if not found["onoise_total"] >= 0:
        raise MeasurementError(f"the stored noise reads {found['onoise_total']:g} V")
    return found["onoise_total"], found["onoise_total"] / found["vref_v"] * 100


def main():
    env = ngspice.Environment()
    ngspice.progress(f"replica_noise: replica held at code {CODE}, {env.corner}")
    noise, sigma = stored_noise(ngspice.run(env.folder, "replica_noise", deck(env)))
    ngspice.figure("stored_noise_uv", noise * 1e6)
    ngspice.figure("trip_sigma_pct", sigma)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"replica_noise: {error}")
