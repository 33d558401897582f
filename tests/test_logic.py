"""Liberty function strings, sensitising side states, timing_sense, and the cell catalogue."""

import itertools

import pytest

from umber_ring import cells
from umber_ring.cells import CatalogueError
from umber_ring.logic import Function, LogicError


@pytest.mark.parametrize("text, pins, truth", [
    ("(!A) | (!B) | (!C)", "ABC", lambda A, B, C: not (A and B and C)),
    ("A B' + C", "ABC", lambda A, B, C: (A and not B) or C),
    ("(A&!B) | (!A&B)", "AB", lambda A, B: A != B),
    ("(!A1&!A2) | (!B1&!B2)", ["A1", "A2", "B1", "B2"],
     lambda A1, A2, B1, B2: (not A1 and not A2) or (not B1 and not B2)),
])
def test_function_parses(text, pins, truth):
    f = Function(text)
    assert f.inputs == sorted(pins)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        env = dict(zip(pins, bits))
        assert f(**env) == int(truth(**env)), env


def test_o22ai_three_side_states_per_pin():
    pins = ["A1", "A2", "B1", "B2"]
    f = Function("(!A1&!A2) | (!B1&!B2)")
    for p in pins:
        states = f.side_states(p, pins)
        assert len(states) == 3, p
        assert {s.sense for s in states} == {"negative_unate"}
    # A1 toggles Y with A2 = 0 and B1 | B2
    assert [dict(s.values) for s in f.side_states("A1", pins)] == [
        {"A2": 0, "B1": 0, "B2": 1}, {"A2": 0, "B1": 1, "B2": 0}, {"A2": 0, "B1": 1, "B2": 1}]


def test_nand3_a_one_state():
    pins = ["A", "B", "C"]
    (s,) = Function("(!A) | (!B) | (!C)").side_states("A", pins)
    assert s.sense == "negative_unate"
    assert s.when() == "(B&C)"
    assert s.sdf_cond() == "B==1'b1&&C==1'b1"


def test_xor_non_unate():
    f = Function("(A&!B) | (!A&B)")
    states = f.side_states("A", ["A", "B"])
    assert [(dict(s.values), s.sense) for s in states] == [
        ({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert f.timing_sense("A", ["A", "B"]) == "non_unate"


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A"])
def test_garbled_function(text):
    with pytest.raises(LogicError):
        Function(text)


def test_catalogue_ties_invert():
    catalogue = cells.load()
    assert {"inv_8", "nand3_2"} <= set(catalogue)
    for kind, ck in catalogue.items():
        assert cells.tie_inverts(ck), kind


def test_non_inverting_tie(cases):
    ck = cells.load(cases / "cells_xor_tie.toml")["xor2_1"]
    assert cells.tie_inverts(ck) is False


def test_function_pin_not_an_input(cases):
    with pytest.raises(CatalogueError, match=r"\['C'\]"):
        cells.load(cases / "cells_bad_pin.toml")


@pytest.mark.parametrize("case, says", [
    ("cells_kit_driver_word.toml", "must map configurations to pins"),
    ("cells_kit_driver_nokit.toml", "names 'nokit-extracted', not a configuration"),
    ("cells_kit_driver_pin.toml", "of hd-extracted must list inputs of the cell"),
])
def test_a_garbled_kit_driver_fails(cases, case, says):
    with pytest.raises(CatalogueError, match=f"xor2_1 kit_driver {says}"):
        cells.load(cases / case)


def test_the_kit_driver_of_the_catalogue():
    for kind, ck in cells.load().items():
        for config, pins in ck.kit_driver.items():
            assert config in ("hd-plain", "hd-extracted", "hdll-plain", "hdll-extracted") and set(pins) <= set(ck.inputs)
