from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, FIRST_COMPLETED, wait
from multiprocessing import get_context, current_process
from pathlib import Path
from dataclasses import dataclass, field
from typing import Callable

from . import UmberError

_RUN_ROOT: Path | None = None


def _init(run_root: str) -> None:
    global _RUN_ROOT
    _RUN_ROOT = Path(run_root)
    os.environ["OMP_NUM_THREADS"] = "1"


def _call(name: str, fn: Callable, args: tuple):
    ident = current_process()._identity
    worker = f"w{ident[0] if ident else 0}"
    folder = (_RUN_ROOT or Path("build/run")) / worker
    folder.mkdir(parents=True, exist_ok=True)
    t = time.time()
    result = fn(folder, *args)
    return result, time.time() - t


def run_jobs(jobs: list[tuple[str, Callable, tuple]], workers: int, run_root: Path,
             log=sys.stdout, seconds: dict[str, float] | None = None) -> list:
    """jobs: (name, fn, args); fn(folder, *args) runs in a worker with its own run folder. The
    results come back in job order; the first failure stops the pool, named by its job. If seconds
    is given, each job's run time (s) is added to it under the job's name."""
    run_root.mkdir(parents=True, exist_ok=True)
    results: list = [None] * len(jobs)
    if not jobs:
        return results
    done = 0
    t0 = time.time()
    ctx = get_context("fork")
    with ProcessPoolExecutor(max_workers=max(1, workers), mp_context=ctx, initializer=_init,
                             initargs=(str(run_root),)) as pool:
        futs = {pool.submit(_call, name, fn, args): i for i, (name, fn, args) in enumerate(jobs)}
        pending = set(futs)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for f in finished:
                i = futs[f]
                exc = f.exception()
                if exc is not None:
                    for p in pending:
                        p.cancel()
                    raise UmberError(f"job {jobs[i][0]} failed: {exc}") from exc
                results[i], secs = f.result()
                if seconds is not None:
                    seconds[jobs[i][0]] = seconds.get(jobs[i][0], 0.0) + secs
                done += 1
                print(f"[{done}/{len(jobs)}] {jobs[i][0]} {secs:.1f} s (elapsed {time.time() - t0:.0f} s)",
                      file=log, flush=True)
    return results


@dataclass
class Pool:
    workers: int
    run_root: Path
    seconds: dict[str, float] = field(default_factory=dict)

    def run(self, jobs: list) -> list:
        return run_jobs(jobs, self.workers, self.run_root, seconds=self.seconds)

    def run_together(self, *batches: list) -> list[list]:
        """Several batches in one pool, so that none waits for another to drain; each batch's
        results come back as a list of their own."""
        res = self.run([j for b in batches for j in b])
        out, k = [], 0
        for b in batches:
            out.append(res[k:k + len(b)])
            k += len(b)
        return out

    def cpu_seconds(self, tag: str) -> float:
        """The sum of the job times of one target, whose job names start with its tag."""
        return sum(v for k, v in self.seconds.items() if k.startswith(tag + " ") or k.startswith(tag + "."))

