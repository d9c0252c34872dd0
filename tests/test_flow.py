"""Known-answer tests of the flow bench's report reader."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.flow import ReportError, count_route_drc, judge, read_electrical, read_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "flow.py"

SLOW = ["slow setup slack 11.8463", "slow hold slack 0.1739"]
FAST = ["fast setup slack 13.9001", "fast hold slack 0.0883"]
COUNTS = ["unrouted nets 0", "antenna violations 0"]

DRC = """violation type: Short
\tsrcs: net:_077_ net:clknet_1_0__leaf_clk
\tbbox = (20.4000, 12.3400) - (20.5400, 12.4800) on Layer met1
violation type: Short
\tsrcs: net:_067_ net:_088_
\tbbox = (13.5000, 20.5000) - (13.6400, 20.6400) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_036_ net:_099_
\tbbox = (19.9400, 39.5350) - (20.0800, 39.6750) on Layer met2
"""

FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count {slew}

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count {cap}

==========================================================================
finish setup_violation_count
--------------------------------------------------------------------------
setup violation count 7
"""


def figures_text(lines):
    return "\n".join(lines) + "\n"


def write_reports(folder, figures, drc, finish):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_figures.rpt").write_text(figures)
    (folder / "5_route_drc.rpt").write_text(drc)
    (folder / "6_finish.rpt").write_text(finish)
    return folder


def test_known_slack():
    figures = read_figures(figures_text(SLOW + FAST + COUNTS))
    assert figures["setup"] == pytest.approx(11.8463)
    assert figures["hold"] == pytest.approx(0.0883)
    assert figures["unrouted nets"] == 0
    assert figures["antenna violations"] == 0


@pytest.mark.parametrize("order", ["slow first", "fast first"])
@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_worst_of_two_corners(order, worst):
    values = {"slow": (4.0, 0.3), "fast": (-0.5, -0.02)} if worst == "fast" else \
             {"slow": (-0.5, -0.02), "fast": (4.0, 0.3)}
    lines = {corner: [f"{corner} setup slack {setup}", f"{corner} hold slack {hold}"]
             for corner, (setup, hold) in values.items()}
    corners = ["slow", "fast"] if order == "slow first" else ["fast", "slow"]
    text = figures_text(lines[corners[0]] + COUNTS + lines[corners[1]])
    figures = read_figures(text)
    assert figures["setup"] == pytest.approx(-0.5)
    assert figures["hold"] == pytest.approx(-0.02)


@pytest.mark.parametrize("dropped", SLOW + FAST + COUNTS)
def test_missing_line_fails(dropped):
    lines = [line for line in SLOW + FAST + COUNTS if line != dropped]
    with pytest.raises(ReportError):
        read_figures(figures_text(lines))


@pytest.mark.parametrize("garbled", ["slow setup slack 1.2.3", "fast hold slack nan",
                                     "slow setup slack", "unrouted nets -", "antenna violations 2.5",
                                     "typical setup slack 3.0"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(ReportError):
        read_figures(figures_text(SLOW + FAST + COUNTS + [garbled]))


def test_unconstrained_corner_fails():
    lines = SLOW + ["fast setup slack 1000000015047466219876688855040.0000", FAST[1]] + COUNTS
    with pytest.raises(ReportError):
        read_figures(figures_text(lines))


def test_route_drc_count():
    assert count_route_drc(DRC) == 3
    assert count_route_drc("") == 0


def test_garbled_route_drc_fails():
    with pytest.raises(ReportError):
        count_route_drc("Number of violations = 0\n")
    with pytest.raises(ReportError):
        count_route_drc("\tsrcs: net:_077_\n")


def test_electrical_counts():
    assert read_electrical(FINISH.format(slew=2, cap=1)) == {"max slew": 2, "max fanout": 0,
                                                             "max cap": 1}


@pytest.mark.parametrize("finish", [FINISH.format(slew="x", cap=0),
                                    FINISH.format(slew=0, cap=0).replace("max cap", "min cap"),
                                    ""])
def test_garbled_electrical_fails(finish):
    with pytest.raises(ReportError):
        read_electrical(finish)


def test_judge_adds_every_violation(tmp_path):
    figures = figures_text(SLOW + FAST + ["unrouted nets 1", "antenna violations 2"])
    reports = write_reports(tmp_path, figures, DRC, FINISH.format(slew=4, cap=5))
    assert judge(reports) == {"setup_slack_ns": pytest.approx(11.8463),
                              "hold_slack_ns": pytest.approx(0.0883), "violations": 15}


@pytest.mark.parametrize("missing", ["6_figures.rpt", "5_route_drc.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, missing):
    reports = write_reports(tmp_path, figures_text(SLOW + FAST + COUNTS), "",
                            FINISH.format(slew=0, cap=0))
    (reports / missing).unlink()
    with pytest.raises(ReportError):
        judge(reports)


def run_bench(tmp_path, flow_home, run_folder="run"):
    env = {key: value for key, value in os.environ.items()
           if key not in ("FLOW_HOME", "SIGNOFF_DIR")}
    if run_folder:
        env["SIGNOFF_DIR"] = str(tmp_path / run_folder)
    env.setdefault("PDK_ROOT", "/nonexistent")
    if flow_home is not None:
        env["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True,
                          timeout=60)


def test_bench_without_flow_home_fails(tmp_path):
    result = run_bench(tmp_path, None)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "=" not in result.stdout


def test_bench_without_run_folder_fails(tmp_path):
    result = run_bench(tmp_path, os.environ.get("FLOW_HOME"), run_folder=None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("recipe, message", [("exit 3", "the flow failed"), ("true", "missing")])
def test_bench_fails_with_the_flow(tmp_path, recipe, message):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    result = run_bench(tmp_path, flow_home)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout
