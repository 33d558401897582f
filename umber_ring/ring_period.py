from __future__ import annotations

import functools

import numpy as np

from . import UmberError
from . import kit

PERIODS = 6              # periods simulated; the period is the mean of the last AVERAGED
AVERAGED = 4
SETTLE_PCT = 0.5         # the means of the two halves of the averaged periods agree within this
BOUND_PCT = 10.0         # a predicted period against its closed ring (use case 4)


class RingError(UmberError):
    pass


def period(crossings: list[float]) -> tuple[float, float]:
    """(period, settling %): the mean of the last AVERAGED periods between successive rising
    crossings, and how far the means of their two halves differ. Fewer than PERIODS + 1 crossings
    fail."""
    t = np.asarray(crossings, float)
    if len(t) < PERIODS + 1:
        raise RingError(f"{len(t)} rising crossings, not {PERIODS + 1}")
    if np.any(np.diff(t) <= 0):
        raise RingError("the crossings are not in time order")
    p = np.diff(t[-(AVERAGED + 1):])
    half = AVERAGED // 2
    a, b = p[:half].mean(), p[half:].mean()
    return float(p.mean()), float(100 * abs(b - a) / p.mean())


def check_settled(name: str, settle: float) -> None:
    if settle > SETTLE_PCT:
        raise RingError(f"{name}: the period has not settled within {PERIODS} periods: the last {AVERAGED} "
                        f"periods' halves differ by {settle:.3f}%, past {SETTLE_PCT}%")


def key(r: dict) -> tuple:
    return (r["library"], r["netlist"], r["corner"], r["excluded"], r["cell"], r["fanout"])


@functools.lru_cache(maxsize=None)
def _shipped_pair(library: str, corner: str, kind: str, fanout: int) -> float:
    from . import cells, header, predict
    ck = cells.load()[kind]
    text = kit.read_text(kit.liberty_path(library, corner))
    where = f"the shipped {library} {corner} Liberty"
    st = predict.tied_stage(text, kit.cell_name(library, kind), ck, where)
    return predict.fixed_point(st, fanout)["pair"] * header.parse_header(text, where).time_scale()


def shipped_prediction(library: str, corner: str, kind: str, n: int, fanout: int) -> float:
    """The period the shipped tables and capacitances predict, by the same fixed point (s)."""
    return n * _shipped_pair(library, corner, kind, fanout)


def compare(rings: list[dict], predictions: list[dict], shipped=shipped_prediction) -> list[dict]:
    """Each ring with its prediction T = N times the fixed point's pair delay (twice t_stage), the
    error (prediction over ring, less 1: positive where the prediction is long), the fixed point's
    slews and delays, the chain's tp times N and the shipped library's prediction."""
    pred = {key(p): p for p in predictions}
    out = []
    for r in rings:
        p = pred.get(key(r))
        if p is None:
            raise RingError(f"{r['name']}: no prediction")
        t = r["n"] * p["pair_s"]
        ts = p["pair_s"] / p["pair"]
        s = shipped(r["library"], r["corner"], r["cell"], r["n"], r["fanout"])
        out.append({**r, "predicted_s": t, "error_pct": 100 * (t / r["period_s"] - 1),
                    "chain_s": r["n"] * p["tp_s"], "chain_pct": 100 * (r["n"] * p["tp_s"] / r["period_s"] - 1),
                    "slew_rise_s": p["slew_rise"] * ts, "slew_fall_s": p["slew_fall"] * ts,
                    "delay_rise_s": p["delay_rise"] * ts, "delay_fall_s": p["delay_fall"] * ts,
                    "shipped_s": s, "shipped_pct": 100 * (s / r["period_s"] - 1)})
    return out


def largest(rows: list[dict], key: str = "error_pct") -> dict:
    if not rows:
        raise RingError("no rings")
    return max(rows, key=lambda r: abs(r[key]))


def misses(rows: list[dict], bound: float = BOUND_PCT) -> tuple[list[str], list[str]]:
    """(gated, listed): every ring past the bound, by cell, library, netlist, N and fan-out."""
    gated, listed = [], []
    for r in rows:
        if abs(r["error_pct"]) > bound:
            line = (f"{r['cell']} {r['library']} {r['netlist']} N={r['n']} fan-out {r['fanout']}: predicted "
                    f"{r['predicted_s'] * 1e9:.4f} ns, closed ring {r['period_s'] * 1e9:.4f} ns, {r['error_pct']:+.2f}%")
            (listed if r["excluded"] else gated).append(line + (" (left out)" if r["excluded"] else ""))
    return gated, listed
