import re

import numpy as np
import pytest

from umber_ring import header, kit
from umber_ring.header import HeaderError


@pytest.fixture(scope="module")
def hd_text() -> str:
    return kit.read_text(kit.liberty_path("hd", "tt"))


def edited(text: str, pattern: str, repl: str) -> str:
    """The shipped text with its header edited (re.sub, multiline); the cell groups kept as they are."""
    head = header.header_slice(text)[:-3]          # header_slice appends "\n}\n"
    new = re.sub(pattern, repl, head, flags=re.M | re.S)
    assert new != head, f"pattern {pattern!r} did not match the header"
    return new + text[len(head):]


@pytest.mark.parametrize("library, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_slew_derate_from_library(library, derate):
    path = kit.liberty_path(library, "tt")
    h = header.parse_header(kit.read_text(path), str(path))
    assert h["slew_derate_from_library"] == derate
    assert h.time_scale() == 1e-9 and h.cap_scale() == 1e-12


@pytest.mark.parametrize("name, pattern", [
    ("slew_derate_from_library", r"^\s*slew_derate_from_library\s*:.*?;\n"),
    ("voltage_map", r"^\s*voltage_map\s*\(.*?\);\n"),
    ("operating_conditions", r"^\s*operating_conditions\s*\(.*?\}\n"),
])
def test_missing_attribute_is_named(hd_text, name, pattern):
    with pytest.raises(HeaderError, match=name):
        header.parse_header(edited(hd_text, pattern, ""))


@pytest.mark.parametrize("name, pattern, repl", [
    ("slew_derate_from_library", r"slew_derate_from_library\s*:.*?;", "slew_derate_from_library : abc;"),
    ("time_unit", r'time_unit\s*:\s*"1ns"', 'time_unit : "1parsec"'),
    ("time_unit", r'time_unit\s*:\s*"1ns"', 'time_unit : "1..ns"'),
    ("voltage_map", r'voltage_map\s*\(\s*"?VPWR"?\s*,\s*[0-9.]+\s*\)', 'voltage_map("VPWR", abc)'),
])
def test_garbled_attribute_is_named(hd_text, name, pattern, repl):
    with pytest.raises(HeaderError, match=name):
        header.parse_header(edited(hd_text, pattern, repl))


# One slew for both libraries: 1.5 ns, the last index_1 row of hd's normalized_driver_waveform
# (0, 1.25, 2.5 ns at 0, 0.5, 1 of the swing), whose digits are exact. The kit writes the other
# rows to 10 decimals, so they meet slew * derate only to about 8e-7 relative
# (0.6 x 0.0384176350 ns = 0.0230505810 ns against index_1 0.0230506 ns).
@pytest.mark.parametrize("which, derate", [("hd_tt", 1.0), ("hdll_tt", 0.75)])
def test_input_waveform_20_80_time(request, which, derate):
    h = request.getfixturevalue(which)
    assert (h.driver_waveform is not None) == (which == "hd_tt")
    slew = 1.5
    t, v = np.array(h.input_waveform(slew)).T
    t20, t80 = np.interp(0.2, v, t), np.interp(0.8, v, t)
    assert (t80 - t20) == pytest.approx(slew * derate, rel=1e-9)


# hd's normalized_driver_waveform is interpolated between its index_1 rows. Its rows are a ramp
# whose full swing takes slew / 0.6, so the interpolated edge must too: hand value slew / 0.6.
@pytest.mark.parametrize("slew", [0.04, 1.0])      # between 0.0230506 and 0.0531329; the last interval
def test_driver_waveform_between_rows(hd_tt, slew):
    t, v = np.array(hd_tt.input_waveform(slew)).T
    assert list(v) == [0.0, 0.5, 1.0]
    assert t[-1] == pytest.approx(slew / 0.6, rel=2e-6)
    assert t[1] == pytest.approx(slew / 1.2, rel=2e-6)


@pytest.mark.parametrize("slew", [0.0099, 1.51])
def test_driver_waveform_outside_its_rows_fails(hd_tt, slew):
    with pytest.raises(HeaderError, match="normalized_driver_waveform"):
        hd_tt.input_waveform(slew)
