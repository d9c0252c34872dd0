"""Running ngspice decks for the command benches."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .response import MeasurementError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR_PATTERN = re.compile(r"^(error|.*\berror:|.*singular matrix|.*timestep too small|.*simulation\(s\) aborted)",
                           re.IGNORECASE | re.MULTILINE)


class Environment:
    """What signoff hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasurementError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.root = Path.cwd()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")

    @classmethod
    def from_run(cls, run, folder, netlist="model_netlist.spice"):
        """The environment of an earlier bench run, with another of its netlists, working in folder.

        Records outside CI reuse the header and the fitted model that a model bench run left.
        """
        run = Path(run)
        header = run / "header.spice"
        for path in (header, run / netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing; run the model bench there first")
        text = header.read_text()
        vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not vdd:
            raise MeasurementError(f"{header} sets no vdd")
        env = cls.__new__(cls)
        env.header, env.netlist = header.resolve(), (run / netlist).resolve()
        env.folder = Path(folder)
        env.vdd = float(vdd.group(1))
        env.corner = text.splitlines()[0].lstrip("* ").strip()
        env.seed = ""
        env.root = Path.cwd()
        return env

    def includes(self, *parents):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / 'circuits' / (name + '.spice')}" for name in parents]
        return "\n".join(lines)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def printed(log, names, what="the deck"):
    """The values that ngspice printed as 'name = value' for each of names, as floats.

    A name that was not printed, or not as a finite number, fails.
    """
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not values:
            raise MeasurementError(f"ngspice printed no {name} for {what}")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasurementError(f"{name} = {values[-1]} for {what} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name} = {values[-1]} for {what} is not finite")
        found[name] = value
    return found


def run(folder, name, text, expect=(), init=""):
    """Run one deck in batch mode; fail on any ngspice error or a missing output file.

    init adds lines to the start-up file, such as a compiled model to load.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + init)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in expect:
        (folder / output).unlink(missing_ok=True)
    progress(f"ngspice: {deck}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR_PATTERN.search(log):
        tail = "\n".join(log.splitlines()[-20:])
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    for output in expect:
        if not (folder / output).is_file():
            raise MeasurementError(f"ngspice left no {output} in {folder}")
    return log


def nodesets(folder, name, circuit, settle=None):
    """The operating point of a circuit as .nodeset lines.

    The filter's operating point takes ngspice's gmin stepping, and took its transient fallback
    before the opamp's lock-up was mended. A deck that runs many analyses starts each one beside this
    point instead, so every analysis converges in a few Newton steps. With settle
    (seconds), the point is the end of a transient from power-up, for a circuit whose sources
    sequence its start as the macro's pins do.
    """
    if settle is None:
        analysis = "op"
    else:
        # Only the last 2 ns are kept. The step is capped at 1 ns: left to itself, ngspice caps it at
        # (tstop - tstart) / 50, which is 40 ps here, and took 50,000 steps to reach 2 us.
        analysis = f"tran 1n {settle:g} {settle - 2e-9:g} 1n"
    control = [".control", "set wr_singlescale", "set wr_vecnames", analysis, f"wrdata {name}.dat all",
               ".endc", ".end"]
    run(folder, name, "\n".join([f"operating point {name}", circuit, *control]), expect=[f"{name}.dat"])
    lines = [line for line in (Path(folder) / f"{name}.dat").read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{name}.dat holds no point")
    names, values = lines[0].split(), lines[-1].split()
    if len(names) != len(values):
        raise MeasurementError(f"{name}.dat: {len(names)} names for {len(values)} values")
    # node voltages only: the scale, branch currents and device-internal nodes are left out
    return "\n".join(f".nodeset v({node})={float(value):.6g}" for node, value in zip(names, values)
                     if "#" not in node and node != "time")


def read_table(path, complex_columns=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from None
    columns = {}
    if complex_columns:
        # ngspice names a complex vector once for each of its two columns
        if len(names) == data.shape[1] and names[1::2] == names[2::2]:
            names = names[:1] + names[1::2]
        if data.shape[1] != 1 + 2 * (len(names) - 1):
            raise MeasurementError(f"{path}: {data.shape[1]} columns for {len(names)} complex vectors")
        columns[names[0]] = data[:, 0]
        for k, name in enumerate(names[1:]):
            columns[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    else:
        if data.shape[1] != len(names):
            raise MeasurementError(f"{path}: {data.shape[1]} columns for {len(names)} names")
        for k, name in enumerate(names):
            columns[name] = data[:, k]
    return columns


def figure(name, value):
    """Print one judged figure."""
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
