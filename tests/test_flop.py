from pathlib import Path

import pytest

from umber_ring import flop, kit
from umber_ring.flop import FlopError

CASE = Path(__file__).resolve().parent / "cases" / "flop_sdfrtp.toml"


@pytest.fixture(scope="module")
def sdfrtp():
    return flop.load_flops(CASE)["sdfrtp_1"]


def entry(tmp_path, **change) -> Path:
    text = CASE.read_text()
    for old, new in change.items():
        assert old in text
        text = text.replace(old, new)
    p = tmp_path / "flop.toml"
    p.write_text(text)
    return p


def test_the_catalogue_entry(sdfrtp):
    assert sdfrtp.clock == "CLK" and sdfrtp.state == ("IQ", "IQ_N") and sdfrtp.outputs == {"Q": "IQ"}
    assert sdfrtp.data == ["D", "SCD", "SCE"] and sdfrtp.clear_pin == ("RESET_B", 0)
    assert sdfrtp.nextstate_type["SCE"] == "scan_enable"


@pytest.mark.parametrize("old, new, why", [
    ('clock = { pin = "CLK"', 'clock = { pin = "CK"', "clock CK is not an input"),
    ('"(D&!SCE) | (SCD&SCE)"', '"(D&!SCE) | (CLK&SCE)"', "next_state uses \\['CLK'\\]"),
    ('"(D&!SCE) | (SCD&SCE)"', '"(D&!SCE) | (SCD&SCX)"', "next_state uses \\['SCX'\\]"),
    ('clear = "!RESET_B"', 'clear = "!RESET_B&!D"', "clear must be one input outside next_state"),
    ('Q = "IQ"', 'Q = "IQX"', "output Q = IQX"),
    ('edge = "rising"', 'edge = "falling"', "only rising is built"),
    ('"(D&!SCE) | (SCD&SCE)"', '"(D&!SCE) | (SCD&&SCE)"', "flop sdfrtp_1"),
    ('D = "data", ', 'RESET_B = "data", ', "nextstate_type names \\['RESET_B'\\]"),
])
def test_a_garbled_entry_fails_by_name(tmp_path, old, new, why):
    with pytest.raises(FlopError, match=why):
        flop.load_flops(entry(tmp_path, **{old: new}))


def test_a_missing_key_fails_by_name(tmp_path):
    p = tmp_path / "flop.toml"
    p.write_text("\n".join(l for l in CASE.read_text().splitlines() if not l.startswith("next_state")))
    with pytest.raises(FlopError, match="flop sdfrtp_1 lacks 'next_state'"):
        flop.load_flops(p)


def test_the_sequence_follows_the_catalogue(sdfrtp):
    steps = flop.sequence(sdfrtp)
    # clear, release, D SCD SCE counted up, then set, clear, a clock under clear, release
    assert [s.state for s in steps] == [0, 0, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0]
    assert [s.clocked for s in steps].count(True) == 10
    assert steps[12].label == "clock while clear" and steps[12].levels["RESET_B"] == 0
    assert all(s.levels["RESET_B"] == 1 for s in steps[2:11])


def test_a_next_state_that_is_never_one_fails(tmp_path):
    fk = flop.load_flops(entry(tmp_path, **{'"(D&!SCE) | (SCD&SCE)"': '"(D&!D&SCE) | (SCD&!SCD)"'}))["sdfrtp_1"]
    with pytest.raises(FlopError, match="never 1"):
        flop.sequence(fk)


def test_the_pwl_of_a_level_and_of_the_clock():
    assert flop.pwl([0, 1, 1], 1.8) == "0n 0 4n 0 4.1n 1.8"
    assert flop.pwl([0, 0], 1.8, [False, True]) == "0n 0 5n 0 5.1n 1.8 7n 1.8 7.1n 0"


def test_the_misses_just_past_a_tenth_of_the_rail(sdfrtp):
    steps = flop.sequence(sdfrtp)
    volts = [s.state * 1.8 for s in steps]
    assert flop.misses(sdfrtp, steps, {"Q": volts}, 1.8) == []
    volts[5] = 1.8 - 0.179
    volts[6] = 1.8 - 0.181
    volts[7] = 0.181
    bad = flop.misses(sdfrtp, steps, {"Q": volts}, 1.8)
    assert [b.split(":")[0] for b in bad] == ["step 6 (clock D=1 SCD=0 SCE=0)", "step 7 (clock D=1 SCD=0 SCE=1)"]
    with pytest.raises(FlopError, match="Q read at 13 steps, not 14"):
        flop.misses(sdfrtp, steps, {"Q": volts[:-1]}, 1.8)
    with pytest.raises(FlopError, match="Q read at 0 steps"):
        flop.misses(sdfrtp, steps, {}, 1.8)


def run_sequence(tmp_path, fk, library="hd"):
    cell = kit.cell_name(library, "sdfrtp_1")
    text = kit.cell_netlist(library, cell)
    f = tmp_path / f"{cell}.sp"
    f.write_text(text)
    models = str(kit.model_section("tt", tmp_path / "models"))
    return flop.function_job(tmp_path, fk, cell, str(f), kit.subckt_ports(text), "tt", models, f"{library}-plain-tt")


def test_hd_sdfrtp_1_follows_its_sequence(tmp_path, sdfrtp):
    assert run_sequence(tmp_path, sdfrtp) == {"steps": 14}


def test_a_garbled_next_state_stops_naming_the_step(tmp_path):
    fk = flop.load_flops(entry(tmp_path, **{'"(D&!SCE) | (SCD&SCE)"': '"(D&SCE) | (SCD&!SCE)"'}))["sdfrtp_1"]
    with pytest.raises(FlopError, match=r"does not follow next_state '\(D&SCE\) \| \(SCD&!SCE\)'.*step 4 \(clock D=0 SCD=1 SCE=0\)"):
        run_sequence(tmp_path, fk)


@pytest.mark.parametrize("order", [("clk_low", "clk_high"), ("clk_high", "clk_low")])
def test_the_slower_clock_level_at_each_point_in_either_order(order):
    low = {"cell_fall": [[0.30, 0.40], [0.50, 0.61]], "fall_transition": [[0.1, 0.2], [0.3, 0.4]]}
    high = {"cell_fall": [[0.31, 0.39], [0.49, 0.60]], "fall_transition": [[0.5, 0.6], [0.7, 0.8]]}
    given = {"clk_low": low, "clk_high": high}
    tables, picks = flop.slower({k: given[k] for k in order})
    assert tables["cell_fall"] == [[0.31, 0.40], [0.50, 0.61]]
    # each table's larger value: the clock-high run's transitions are the larger everywhere
    assert tables["fall_transition"] == [[0.5, 0.6], [0.7, 0.8]]
    assert picks == [["clk_high", "clk_low"], ["clk_low", "clk_low"]]
    with pytest.raises(FlopError, match="needs the clock low and high"):
        flop.slower({"clk_low": low})
