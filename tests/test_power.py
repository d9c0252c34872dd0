"""Tests of the power-down bench's decks and command line."""
import types

import pytest

from benches import power
from benches.macro import macro


def environment():
    env = types.SimpleNamespace(vdd=1.8)
    env.includes = lambda *parents: "\n".join(f".include {name}.spice" for name in ("header", "cells", *parents))
    return env


def iref_lines(deck):
    return [line for line in deck.splitlines() if line.split()[:1] and "iref" in line.split()[1:3]]


def test_wake_deck_loads_iref_with_the_capacitance():
    deck = power.wake_deck(environment(), 1, 5e-12)
    assert "ciref iref 0 5e-12" in deck.splitlines()
    assert "5 pF on iref" in deck.splitlines()[0]


def test_wake_deck_without_capacitance_has_the_ideal_source_alone():
    lines = iref_lines(power.wake_deck(environment(), 0, 0.0))
    assert [line.split()[0] for line in lines] == ["iref"]


def test_negative_capacitance_is_refused():
    with pytest.raises(ValueError, match="negative"):
        macro(environment(), trim_on=False, fuse_code=12, iref_cap=-1e-12)


@pytest.mark.parametrize("text", ["-1", "five", "nan", "inf", ""])
def test_command_line_refuses_a_bad_capacitance(text, capsys):
    with pytest.raises(SystemExit) as stop:
        power.main(["wake", "--iref-pf", text])
    assert stop.value.code == 2
    assert "--iref-pf" in capsys.readouterr().err


def test_capacitance_is_for_the_wake_up_only(capsys):
    with pytest.raises(SystemExit) as stop:
        power.main(["standby", "--iref-pf", "5"])
    assert stop.value.code == 2
    assert "wake-up only" in capsys.readouterr().err


def test_capacitance_reads_in_pf():
    assert power.capacitance_pf("5") == 5.0
    assert power.capacitance_pf("0") == 0.0
