"""The worker pool: results in job order, one run folder a worker, a progress line per job, and a
failing job that stops the pool with its name."""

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
