"""Tests of the trim search decks."""
import types

import pytest

from benches.trim import search_deck
from measure.response import MeasurementError

CONTROLS = ("trim_en", "rep_reset", "comp_az", "comp_strobe", "code0", "code4")


def environment(root):
    env = types.SimpleNamespace(root=root, vdd=1.8)
    env.includes = lambda *parents: "\n".join(f".include {name}.spice" for name in ("header", "cells", *parents))
    return env


@pytest.fixture
def env(tmp_path):
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "trim_sar.vvp").write_text("")
    return environment(tmp_path)


def logic_lines(deck):
    lines = deck.splitlines()
    return lines[lines.index("* tester: 20 MHz clock, reset released before start rises; no valid fuse"):lines.index(".control")]


def test_both_decks_share_the_logic(env):
    whole, short = search_deck(env, short=False), search_deck(env, short=True)
    assert logic_lines(whole) == logic_lines(short)
    assert any(line.startswith("alogic ") for line in logic_lines(short))


def test_short_deck_holds_the_trim_branch_only(env):
    deck = search_deck(env, short=True)
    elements = [line.split() for line in deck.splitlines() if line and line[0] not in "*.+"]
    blocks = {fields[-1] for fields in elements if fields[0].startswith("x")}
    assert blocks == {"bias", "replica", "comparator"}
    loads = {(fields[1], fields[3]) for fields in elements if fields[0].startswith("c")}
    assert loads == {("vrefp", "60f"), ("vrefn", "60f"), ("rep_outp", "40f"), ("rep_outn", "40f")}
    # the logic alone drives the trim controls
    for pin in CONTROLS:
        drivers = [fields[0] for fields in elements if pin in fields[1:] and fields[0][0] in "vr"]
        assert drivers == [], pin


def test_each_deck_saves_its_own_probes(env):
    assert "v(xdut.vrefp)" in search_deck(env, short=False)
    short = search_deck(env, short=True)
    assert "v(vrefp)" in short and "xdut." not in short


def test_missing_logic_build_fails(tmp_path):
    with pytest.raises(MeasurementError, match="trim_sar.vvp is missing"):
        search_deck(environment(tmp_path), short=True)
