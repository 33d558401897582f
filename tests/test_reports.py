from umber_ring import ROOT, path_report


def test_the_committed_paths_report_holds_the_bound():
    # review R24: the 31-stage paths run outside CI, so their committed figures are held here
    rows = path_report.read_table((ROOT / "reports" / "paths.md").read_text())
    assert {r["n"] for r in rows} == set(path_report.LENGTHS)
    past = [r for r in rows if "(left out)" not in r["cell"] and abs(r["error_pct"]) > path_report.BOUND_PCT]
    assert not past, past


def test_the_paths_table_reader_fails_on_a_garbled_row():
    import pytest
    from umber_ring import path_map
    good = "| hd | plain | inv_8 | 11 | 1 | 1.00 | rise | 300.40 | 284.80 | +5.48% | 387.00 | +36.20% |\n"
    assert path_report.read_table(good)[0]["error_pct"] == 5.48
    with pytest.raises(path_map.PathError, match="not parsed"):
        path_report.read_table(good.replace("+5.48%", "five"))
    with pytest.raises(path_map.PathError, match="no rows"):
        path_report.read_table("| a | b |\n")


def test_the_committed_rings_report_holds_the_bound():
    # review R24: the 31-stage rings run outside CI, so their committed figures are held here
    from umber_ring import ring_period, ring_report, ring_run
    rows = ring_report.read_table((ROOT / "reports" / "rings.md").read_text())
    assert {r["n"] for r in rows} == set(ring_run.LENGTHS)
    past = [r for r in rows if "(left out)" not in r["cell"] and abs(r["error_pct"]) > ring_period.BOUND_PCT]
    assert not past, past


def test_the_periods_file_holds_the_written_rows_of_the_report():
    import csv
    from umber_ring import ring_report
    written = {(r["library"], r["netlist"], r["cell"], r["n"], r["fanout"]): r["predicted_ns"]
               for r in ring_report.read_table((ROOT / "reports" / "rings.md").read_text()) if "(left out)" not in r["cell"]}
    with open(ROOT / "reports" / "periods.csv", newline="") as f:
        got = {(r["library"], r["netlist"], r["cell"], int(r["N"]), int(r["fan-out"])): float(r["period_ns"])
               for r in csv.DictReader(f)}
    assert got == written
