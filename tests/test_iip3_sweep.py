"""Tests of the IIP3 sweep's inputs from the model and supply bench runs."""
import pytest

from measure.response import MeasurementError
from tools.iip3_sweep import MODES, bench_folder, model_environment, supply_power

FULL, HALF = MODES


def supply_run(runs, log, deck=".param vdd=1.8\n"):
    folder = bench_folder(runs, "tt", "supply")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    return folder


def test_each_mode_takes_its_own_supply_figure(tmp_path):
    supply_run(tmp_path, "idd_ma = 3.0\nhalf_idd_ma = 1.5\n")
    assert supply_power(tmp_path, "tt", FULL) == pytest.approx(5.4e-3, rel=1e-12)
    assert supply_power(tmp_path, "tt", HALF) == pytest.approx(2.7e-3, rel=1e-12)


def test_supply_figures_in_either_order(tmp_path):
    supply_run(tmp_path, "half_idd_ma = 1.5\nidd_ma = 3.0\n", ".param vdd=1.6\n")
    assert supply_power(tmp_path, "tt", HALF) == pytest.approx(2.4e-3, rel=1e-12)
    assert supply_power(tmp_path, "tt", FULL) == pytest.approx(4.8e-3, rel=1e-12)


def test_missing_or_garbled_supply_fails(tmp_path):
    with pytest.raises(MeasurementError, match="run the supply bench"):
        supply_power(tmp_path, "tt", HALF)
    folder = supply_run(tmp_path, "idd_ma = 3.0\n")
    with pytest.raises(MeasurementError, match="half_idd_ma 0 times"):
        supply_power(tmp_path, "tt", HALF)
    (folder / "run.log").write_text("idd_ma = 3.0\nhalf_idd_ma = 1.5x\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        supply_power(tmp_path, "tt", HALF)
    (folder / "run.sp").write_text(".param vdd=1.8\n.param vdd=1.7\n")
    with pytest.raises(MeasurementError, match="2 ways"):
        supply_power(tmp_path, "tt", FULL)


def model_run(tmp_path, netlists):
    run = tmp_path / "model"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    for name in netlists:
        (run / name).write_text(f"* {name}\n")
    return run


def test_each_mode_runs_on_its_own_card(tmp_path):
    run = model_run(tmp_path, ["model_netlist.spice", "model_netlist_half.spice"])
    assert model_environment(run, FULL, tmp_path / "a").netlist.name == "model_netlist.spice"
    assert model_environment(run, HALF, tmp_path / "b").netlist.name == "model_netlist_half.spice"
    assert HALF.half_bw == 1 and FULL.half_bw == 0


def test_missing_half_card_fails(tmp_path):
    run = model_run(tmp_path, ["model_netlist.spice"])
    assert model_environment(run, FULL, tmp_path / "a").vdd == pytest.approx(1.8)
    with pytest.raises(MeasurementError, match="model_netlist_half.spice is missing"):
        model_environment(run, HALF, tmp_path / "b")
