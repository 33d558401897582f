"""The Liberty writer: a hand-built cell written with the shipped hd tt header and read back with
liberty-parser; the temporary-name write."""

import numpy as np
import pytest
from liberty.parser import parse_liberty

from umber_ring import liberty
from umber_ring.liberty import Cell, InputPin, OutputPin, TableData, TimingGroup

S2, S3 = [0.01, 0.1], [0.01, 0.1, 1.0]     # ns
L3 = [0.0005, 0.005, 0.05]                  # pF


def tables(index_1, base):
    n = len(index_1)
    return {name: TableData(index_1, L3, (base + k + np.arange(n * 3).reshape(n, 3) / 100).tolist())
            for k, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}


GROUPS = [
    TimingGroup("A", "negative_unate", "(B&C)", "B==1'b1&&C==1'b1", tables(S2, 0.1)),   # 2 x 3
    TimingGroup("A", "positive_unate", "(!B)", "B==1'b0", tables(S3, 1.1)),              # 3 x 3
]
CELL = Cell("ur_cell_1", 3.7536, [InputPin("A", 0.0021, 0.0019, 1.5)],
            [OutputPin("Y", "(!A)", 0.05, 1.5, GROUPS)])


def s(v) -> str:
    return str(v).strip('"')


@pytest.fixture(scope="module")
def lib(hd_tt):
    return parse_liberty(liberty.render(hd_tt, "ur_test_hd_tt", "round trip", [CELL]))


def test_library(lib):
    assert s(lib.args[0]) == "ur_test_hd_tt"
    assert float(lib.get("slew_derate_from_library")) == 1.0
    dels = sorted(s(g.args[0]) for g in lib.get_groups("lu_table_template") if s(g.args[0]).startswith("del_"))
    assert dels == ["del_1_2_3", "del_1_3_3"]


def test_pins(lib):
    (cell,) = lib.get_groups("cell")
    assert s(cell.args[0]) == "ur_cell_1"
    pins = {s(p.args[0]): p for p in cell.get_groups("pin")}
    assert float(pins["A"].get("rise_capacitance")) == 0.0021
    assert float(pins["A"].get("fall_capacitance")) == 0.0019
    assert float(pins["A"].get("capacitance")) == pytest.approx(0.002, abs=1e-12)
    assert pins["Y"].get("capacitance") is None
    assert pins["Y"].get("rise_capacitance") is None and pins["Y"].get("fall_capacitance") is None


def test_timing_groups(lib):
    (y,) = [p for p in lib.get_groups("cell")[0].get_groups("pin") if s(p.args[0]) == "Y"]
    timing = y.get_groups("timing")
    assert len(timing) == len(GROUPS)
    for got, want in zip(timing, GROUPS):
        assert s(got.get("related_pin")) == want.related_pin
        assert s(got.get("timing_sense")) == want.timing_sense
        assert s(got.get("when")) == want.when
        assert s(got.get("sdf_cond")) == want.sdf_cond
        for name, t in want.tables.items():
            (g,) = got.get_groups(name)
            assert s(g.args[0]) == liberty.template_name(t)
            assert np.ravel(g.get_array("index_1")).tolist() == t.index_1
            assert np.ravel(g.get_array("index_2")).tolist() == t.index_2
            assert np.allclose(g.get_array("values"), t.values, rtol=1e-7, atol=0)


def test_write_leaves_no_tmp(tmp_path):
    path = tmp_path / "lib" / "ur.lib"
    liberty.write(path, "library (x) {\n}\n")
    assert [p.name for p in path.parent.iterdir()] == ["ur.lib"]


def test_failed_write_leaves_no_file(tmp_path):
    # a lone surrogate cannot be encoded: the write fails part way, before the rename
    path = tmp_path / "lib" / "ur.lib"
    with pytest.raises(UnicodeError):
        liberty.write(path, "library (x) {\n  comment : \"\udc80\";\n}\n")
    assert list(path.parent.iterdir()) == []
