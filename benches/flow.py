#!/usr/bin/env python3
"""Flow bench: trim_sar through the kit's OpenROAD flow."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
REPORTS = Path("reports") / "sky130hd" / "trim_sar" / "base"
STEP = re.compile(r"(?:^Running \S+, stage |/logs/\S+/)(\d_\w+)\b")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^(\w+) (setup|hold) slack {NUMBER}$")
COUNT = re.compile(r"^(unrouted nets|antenna violations) (\d+)$")
INFINITE_NS = 1e20


class ReportError(Exception):
    """A report of the flow is missing, incomplete or garbled."""


def read_figures(text):
    """Worst setup and hold slack over the corners, and the counts of 6_figures.rpt."""
    slack = {}
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        found = SLACK.match(line)
        if found and found.group(1) in CORNERS and found.group(1, 2) not in slack:
            slack[found.group(1, 2)] = float(found.group(3))
            continue
        found = COUNT.match(line)
        if found and found.group(1) not in counts:
            counts[found.group(1)] = int(found.group(2))
            continue
        raise ReportError(f"unexpected line in the figures report: {line!r}")

    # Take the worst of every corner, each of which must be there
    figures = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            if (corner, check) not in slack:
                raise ReportError(f"the figures report has no {check} slack at the {corner} corner")
            if abs(slack[corner, check]) >= INFINITE_NS:
                raise ReportError(f"no constrained {check} path at the {corner} corner")
            values.append(slack[corner, check])
        figures[check] = min(values)
    for name in ("unrouted nets", "antenna violations"):
        if name not in counts:
            raise ReportError(f"the figures report has no count of {name}")
    figures.update(counts)
    return figures


def count_route_drc(text):
    """Violations that the detailed router's report lists; an empty report means none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ReportError(f"unexpected line in the routing DRC report: {line!r}")
    return count


def read_electrical(text):
    """Slew, capacitance and fanout violation counts of the final report."""
    counts = {}
    for name in ("max slew", "max fanout", "max cap"):
        found = re.findall(rf"^{name} violation count (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"the final report has {len(found)} lines of {name} violation count")
        if not found[0].strip().isdigit():
            raise ReportError(f"the final report's {name} violation count is garbled: {found[0]!r}")
        counts[name] = int(found[0])
    return counts


def judge(reports):
    """Figures of a finished run from its reports folder."""
    texts = {}
    for name in ("6_figures.rpt", "5_route_drc.rpt", "6_finish.rpt"):
        path = reports / name
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        texts[name] = path.read_text()
    figures = read_figures(texts["6_figures.rpt"])
    electrical = read_electrical(texts["6_finish.rpt"])

    # Add up routing DRC markers after detailed routing, unrouted nets and antenna violations on
    # the final layout, and the final slew, capacitance and fanout violations
    violations = (count_route_drc(texts["5_route_drc.rpt"]) + figures["unrouted nets"]
                  + figures["antenna violations"] + sum(electrical.values()))
    return {"setup_slack_ns": figures["setup"], "hold_slack_ns": figures["hold"],
            "violations": violations}


def run_flow(folder):
    """Run the flow into a fresh folder, with its output in flow.log."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME must name the OpenROAD flow's folder, which holds its Makefile")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("flow: PDK_ROOT is not set")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}"]
    print(f"flow: {' '.join(command)}", file=sys.stderr, flush=True)
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        seen = set()
        for line in process.stdout:
            log.write(line)
            step = STEP.search(line)
            if step and step.group(1) not in seen:
                seen.add(step.group(1))
                print(f"flow: step {step.group(1)}", file=sys.stderr, flush=True)
        status = process.wait()
    print(f"flow: make ended with {status} after {time.monotonic() - start:.0f} s",
          file=sys.stderr, flush=True)
    if status != 0:
        tail = (folder / "flow.log").read_text().splitlines()[-20:]
        sys.exit("flow: the flow failed, see {}:\n{}".format(folder / "flow.log", "\n".join(tail)))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("flow: SIGNOFF_DIR must name the run folder (signoff sets it)")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    run_flow(folder)
    try:
        figures = judge(folder / REPORTS)
    except (OSError, ReportError) as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
