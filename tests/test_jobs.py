import io
import time

import pytest

from umber_ring import UmberError, jobs


def _sleep_then(folder, secs, value):
    time.sleep(secs)
    (folder / f"{value}.txt").write_text(str(value))
    return value, folder.name


def _fail(folder, msg):
    raise RuntimeError(msg)


def test_results_in_job_order_and_a_line_per_job(tmp_path):
    log = io.StringIO()
    # the first job finishes last
    js = [("slow", _sleep_then, (0.3, 1)), ("fast", _sleep_then, (0.0, 2)), ("mid", _sleep_then, (0.1, 3))]
    res = jobs.run_jobs(js, 2, tmp_path, log=log)
    assert [r[0] for r in res] == [1, 2, 3]
    assert all(r[1].startswith("w") for r in res)
    lines = log.getvalue().splitlines()
    assert len(lines) == 3 and lines[0].startswith("[1/3] fast")


def test_a_failing_job_names_itself(tmp_path):
    with pytest.raises(UmberError, match="job broken failed: no deck"):
        jobs.run_jobs([("ok", _sleep_then, (0.0, 1)), ("broken", _fail, ("no deck",))], 2, tmp_path,
                      log=io.StringIO())


def test_batches_run_together_come_back_apart(tmp_path, capsys):
    pool = jobs.Pool(2, tmp_path)
    a = [("hd-plain-tt.a", _sleep_then, (0.0, 1)), ("hd-plain-tt b", _sleep_then, (0.0, 2))]
    b = [("hdll-plain-tt.c", _sleep_then, (0.0, 3))]
    got_a, got_none, got_b = pool.run_together(a, [], b)
    assert [r[0] for r in got_a] == [1, 2] and got_none == [] and [r[0] for r in got_b] == [3]
    pool.seconds.update({"hd-plain-tt.a": 2.0, "hd-plain-tt b": 3.0, "hd-plain-ttx c": 7.0, "hdll-plain-tt.c": 11.0})
    assert pool.cpu_seconds("hd-plain-tt") == 5.0
