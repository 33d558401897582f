from __future__ import annotations

from . import nldm
from .flop_gate import gate_point
from .flop_sweep import FlopBuildError

CROSSOVER_STEPS = 10     # most trial slews in the search for the slew where the drawable minimum takes over
# insertions per axis of a constraint table: recovery crosses zero inside the grid, where the bound
# is 2 ps, and hd extracted's needed 7 on the clock's axis (6 left a centre 2.92 ps off at -35.76 ps)
INSERT = 10


def merge(index: list[float], new) -> list[float]:
    return sorted(set(index) | set(new))


def crossover_trial(lo: tuple[float, float], below: tuple[float, float] | None, hi: float, least) -> float:
    """The next trial slew between lo's slew and hi where the needed width, extended in a line
    through below and lo (level from lo without below), meets least(slew), kept a hundredth of
    the bracket inside its ends. lo and below are (slew, width in s); least maps a slew to s."""
    s_lo, v_lo = lo
    slope = 0.0 if below is None else (v_lo - below[1]) / (s_lo - below[0])
    need = lambda s: v_lo + slope * (s - s_lo)
    a, b = s_lo, hi
    for _ in range(60):
        m = (a + b) / 2
        if need(m) > least(m):
            a = m
        else:
            b = m
    span = hi - s_lo
    return float(f"{min(max((a + b) / 2, s_lo + span / 100), hi - span / 100):.7g}")


def step(t) -> None:
    """A pulse width's refinement step: the drawable minimum's slew first, then its one axis below
    that slew (ConstraintTable.step)."""
    m = t.merged()
    if not set(t.grid()) <= set(m):
        return
    ts = t.w.t.hdr.time_scale()
    if t.crossover is None and t.gate is None:
        t.crossover = start_crossover(t, m)
    c = t.crossover
    if c is not None and not c["done"]:
        at = (c["trial"], None)
        if at not in m:
            return
        v, least = m[at]
        c["trials"].append({"slew": at[0], "value_s": v, "least": least})
        if least:
            c["hi"] = at[0]
        else:
            c["below"], c["lo"] = c["lo"], (at[0], v)
        if crossover_done(t, c):
            c["done"] = True
            t.pulse_index = merge(t.pulse_index, [c["hi"]])
            # the shipped grid's line against the width where the drawable minimum takes over
            k = t.kit[0]
            kv = [m[(x, None)][0] for x in k]
            t.before = t.least(c["hi"]) - nldm.bilinear(k, [0.0, 1.0], [[x, x] for x in kv], c["hi"], 0.0)
        else:
            if len(c["trials"]) >= CROSSOVER_STEPS:
                raise FlopBuildError(f"{t.name}: the slew where the drawable minimum takes over is not found "
                                     f"within {CROSSOVER_STEPS} trials (between {c['lo'][0]:g} and {c['hi']:g})")
            sides = [x["least"] for x in c["trials"][-2:]]
            if len(sides) == 2 and sides[0] == sides[1]:
                c["trial"] = float(f"{(c['lo'][0] + c['hi']) / 2:.7g}")
            else:
                c["trial"] = crossover_trial(c["lo"], c["below"], c["hi"], t.least)
            return
    if t.gate is None:
        t.gate = gate_point(t.variables, merge(t.kit[0], [c["hi"]] if c else []), None)
    idx = t.refined_axis()
    mids = [(a, b, nldm.mid(a, b)) for a, b in zip(idx, idx[1:])]
    if not all((x, None) in m for _, _, x in mids):
        return
    errs = [(a, b, (m[(x, None)][0] - (m[(a, None)][0] + m[(b, None)][0]) / 2) / ts, m[(x, None)][0] / ts)
            for a, b, x in mids]
    worst = max((e for _, _, e, _ in errs), key=abs) * ts if errs else 0.0
    if t.before is None:
        t.before = worst
    new = [nldm.mid(a, b) for a, b, e, v in errs if abs(e) > nldm.half_bound(v)]
    if not new:
        t.after, t.done = worst, True
        return
    if t.inserted + len(new) > INSERT:
        a, b, e, v = max(errs, key=lambda x: abs(x[2]) / nldm.half_bound(x[3]))
        msg = (f"{t.name}: past half the bound between points and the insertions would exceed "
               f"{INSERT} (so far {t.inserted}; worst at {a:.7g}..{b:.7g}: {e * ts * 1e12:+.2f} ps "
               f"on {v * ts * 1e12:.2f} ps)")
        if not t.w.t.excluded:
            raise nldm.RefineError(msg)
        t.missed = msg
        return
    t.inserted += len(new)
    t.pulse_index = merge(t.pulse_index, new)


def start_crossover(t, m: dict) -> dict | None:
    """The bracket of the slew where the drawable minimum takes over: the last shipped slew
    where a needed width is written and the next, where the narrowest pulse passes."""
    xs = t.kit[0]
    flags = [m[(x, None)][1] for x in xs]
    for k in range(1, len(xs)):
        if flags[k] and not flags[k - 1]:
            if not all(flags[k:]):
                raise FlopBuildError(f"{t.name}: the narrowest pulse passes at {xs[k]:g} but not at a slower "
                                     "slew")
            lo = (xs[k - 1], m[(xs[k - 1], None)][0])
            below = (xs[k - 2], m[(xs[k - 2], None)][0]) if k > 1 else None
            c = {"lo": lo, "below": below, "hi": xs[k], "trials": [], "done": False}
            c["trial"] = crossover_trial(lo, below, xs[k], t.least)
            return c
    if flags[0] and not all(flags):
        raise FlopBuildError(f"{t.name}: the narrowest pulse passes at {xs[0]:g} but not at a slower slew")
    return None


def crossover_done(t, c: dict) -> bool:
    """Done where the written width at the bracket's ends differs by at most half the bound."""
    ts = t.w.t.hdr.time_scale()
    s_lo, v_lo = c["lo"]
    return t.least(c["hi"]) - v_lo <= nldm.half_bound(v_lo / ts) * ts
