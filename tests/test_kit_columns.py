import numpy as np
import pytest

from umber_ring import UmberError, kit_columns

# own table: corners all differ, a 2 x 3 grid
OWN = (np.array([0.1, 0.3]), np.array([0.004, 0.006, 0.010]), np.array([[10.0, 12.0, 20.0], [14.0, 17.0, 27.0]]))


def kit_at(points, values):
    return (np.array(points[0]), np.array(points[1]), np.array(values))


def test_split_at_the_kit_points():
    key = ("Z", "A", "combinational", "cell_fall")
    # kit grid: off own's grid in both axes (0.2, 0.005), in the last interval (0.008) and past the
    # first column (0.003, extrapolated)
    shipped = {key: kit_at(([0.2], [0.003, 0.005, 0.008]), [[10.0, 10.0, 25.0]])}
    got = kit_columns.split_errors({key: OWN}, shipped, limit=0.0045)
    # by hand: at slew 0.2 own's columns read 12, 14.5 and 23.5; 0.003 extrapolates the first
    # interval to 10.75, 0.005 lies midway at 13.25 and 0.008 midway in the last at 19.0
    assert got[("combinational", "cell_fall", "below")] == pytest.approx([7.5])
    assert got[("combinational", "cell_fall", "rest")] == pytest.approx([32.5, -24.0])


@pytest.mark.parametrize("column, part", [(0.0044999, "below"), (0.0045, "rest")])
def test_split_just_at_the_limit(column, part):
    key = ("Z", "TE", "three_state_enable", "cell_rise")
    got = kit_columns.split_errors({key: OWN}, {key: kit_at(([0.1], [column]), [[11.0]])}, limit=0.0045)
    assert list(got) == [("three_state_enable", "cell_rise", part)]


def test_a_table_the_kit_lacks_fails():
    with pytest.raises(UmberError, match="no table"):
        kit_columns.split_errors({("Z", "A", "combinational", "cell_rise"): OWN}, {}, limit=0.0045)


def test_a_garbled_or_missing_liberty_fails(tmp_path):
    with pytest.raises(UmberError, match="does not parse|not found"):
        kit_columns.cell_tables("library (x) { cell (sky130_fd_sc_hd__einvp_2) { pin (Z) { timing ( { } }", "sky130_fd_sc_hd__einvp_2", "x")
    assert kit_columns.main(["hd=build/none.lib"]) == 1


def liberty(pins: str) -> str:
    return "library (x) {\n  cell (\"sky130_fd_sc_hd__einvp_2\") {\n" + pins + "\n  }\n}\n"


TABLE = ('cell_rise ("t") { index_1 ("0.1, 0.3"); index_2 ("0.004, 0.006"); '
         'values ("1, 2", "3, 4"); }')


def test_a_table_met_twice_fails():
    timing = 'timing () { related_pin : "A"; timing_type : combinational; ' + TABLE + ' }'
    text = liberty('pin (Z) { direction : output; ' + timing + ' ' + timing + ' }')
    with pytest.raises(UmberError, match="twice"):
        kit_columns.cell_tables(text, "sky130_fd_sc_hd__einvp_2", "x")


def test_a_three_state_output_without_capacitance_fails():
    text = liberty('pin (Z) { direction : output; three_state : "!TE"; timing () { related_pin : "A"; ' + TABLE + ' } }')
    with pytest.raises(UmberError, match="lacks capacitance"):
        kit_columns.cell_tables(text, "sky130_fd_sc_hd__einvp_2", "x")
    own, caps = kit_columns.cell_tables(text.replace('three_state : "!TE";', 'three_state : "!TE"; capacitance : 0.0041;'),
                                        "sky130_fd_sc_hd__einvp_2", "x")
    assert caps == {"Z": 0.0041} and list(own) == [("Z", "A", "combinational", "cell_rise")]


def test_a_table_without_values_fails():
    text = liberty('pin (Z) { direction : output; timing () { related_pin : "A"; '
                   'cell_rise ("t") { index_1 ("0.1, 0.3"); index_2 ("0.004, 0.006"); } } }')
    with pytest.raises(UmberError, match="lacks index_1, index_2 or values"):
        kit_columns.cell_tables(text, "sky130_fd_sc_hd__einvp_2", "x")
