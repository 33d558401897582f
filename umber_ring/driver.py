from __future__ import annotations

import dataclasses

import numpy as np

from . import UmberError
from .header import Header

DRIVERS = ("ramp", "chain")
WRITTEN = "chain"            # the driver make lib writes (reports/driver.md gives the choice)
NAME = "umber_chain"         # driver_waveform_name of the chain-shaped driver
RAMP_NAME = "umber_ramp"     # the kit's straight ramp, written beside it for a cell that takes it
# the shape's normalized voltages; 0 and 1 are where an edge crosses END and 1 - END of its swing
LEVELS = (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7,
          0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1.0)
END = 0.01
SHAPE_STAGES = (5, 6)        # stages whose edges run to the far rail before a chain's transient ends


class DriverError(UmberError):
    pass


def thresholds(hdr: Header) -> tuple[float, float]:
    """The slew thresholds as shares of the swing. One shape serves both edges, the falling edge
    its mirror, so the fall thresholds must be the mirror of the rise ones."""
    f = hdr.floats
    lo, hi = f["slew_lower_threshold_pct_rise"] / 100, f["slew_upper_threshold_pct_rise"] / 100
    flo, fhi = f["slew_lower_threshold_pct_fall"] / 100, f["slew_upper_threshold_pct_fall"] / 100
    if abs((1 - fhi) - lo) > 1e-9 or abs((1 - flo) - hi) > 1e-9:
        raise DriverError(f"{hdr.library_name}: the fall slew thresholds {flo:g}, {fhi:g} are not the mirror of the "
                          f"rise ones {lo:g}, {hi:g}, so one shape can't serve both edges")
    if lo not in LEVELS or hi not in LEVELS:
        raise DriverError(f"{hdr.library_name}: slew thresholds {lo:g}, {hi:g} are not among the shape's levels")
    return lo, hi


def _up(t: np.ndarray, x: np.ndarray, level: float, after: float = -np.inf, last_before: float | None = None) -> float:
    """The first upward crossing of level after `after`, or with last_before the last one before it."""
    s = x - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    times = t[k] + (-s[k]) / (s[k + 1] - s[k]) * (t[k + 1] - t[k])
    if last_before is not None:
        times = times[times <= last_before]
        if not len(times):
            raise DriverError(f"the edge never crosses {level:.4g} of its swing before its mid-point")
        return float(times[-1])
    times = times[times > after]
    if not len(times):
        raise DriverError(f"the edge never crosses {level:.4g} of its swing")
    return float(times[0])


def edge_levels(t: np.ndarray, v: np.ndarray, vdd: float, rising: bool, lower: float, upper: float,
                name: str = "edge") -> tuple[np.ndarray, dict[str, float]]:
    """An edge's times at LEVELS, from its 50% crossing in units of its time between the slew
    thresholds, a falling edge mirrored. Below the mid-point each level is the last crossing before
    it, above the first after it, so a dip before the edge or a swing past the far rail is clipped
    at the rail: the second value gives how far each went, as a share of the swing. An edge that
    never crosses a level fails, named."""
    x = np.asarray(v, float) / vdd
    if not rising:
        x = 1 - x
    t = np.asarray(t, float)
    try:
        mid = _up(t, x, 0.5)
        out = []
        for level in LEVELS:
            at = END if level == 0 else 1 - END if level == 1 else level
            out.append(_up(t, x, at, last_before=mid) if level <= 0.5 else _up(t, x, at, after=mid))
        out = np.array(out)
    except DriverError as e:
        raise DriverError(f"{name}: {e}") from None
    span = np.interp(upper, LEVELS, out) - np.interp(lower, LEVELS, out)
    if not span > 0:
        raise DriverError(f"{name}: no time between the slew thresholds")
    before, after = x[t <= out[0]], x[t >= out[-1]]
    clipped = {"below_start": float(max(0.0, -before.min())) if len(before) else 0.0,
               "past_end": float(max(0.0, after.max() - 1)) if len(after) else 0.0}
    return (out - mid) / span, clipped


def fold(edges: list[np.ndarray], lower: float, upper: float) -> np.ndarray:
    """One shape from several normalised edges: the median time at each level, started at 0 and
    scaled so that its slew thresholds are one unit apart."""
    if not edges:
        raise DriverError("no edges to fold into a shape")
    m = np.median(np.vstack(edges), axis=0)
    m = m - m[0]
    span = np.interp(upper, LEVELS, m) - np.interp(lower, LEVELS, m)
    if not span > 0 or np.any(np.diff(m) < 0):
        raise DriverError("the folded shape does not rise with time")
    return m / span


def table(shape: np.ndarray, slews: list[float], derate: float) -> np.ndarray:
    """normalized_driver_waveform values: per index_1 slew, the time of each level in library
    units, the slew thresholds index x derate apart."""
    return np.outer(np.asarray(slews, float) * derate, shape)


def with_shape(hdr: Header, shape: list[float] | np.ndarray, slews: list[float], name: str = NAME) -> Header:
    """The header with its driver waveform replaced by shape at index_1 slews."""
    vals = table(np.asarray(shape, float), slews, hdr.derate)
    return dataclasses.replace(hdr, driver_waveform=(np.asarray(slews, float), np.asarray(LEVELS, float), vals),
                               driver_waveform_name=name)


def with_ramp(hdr: Header, slews: list[float] | np.ndarray) -> Header:
    """The header with the kit's straight ramp written out as a driver waveform at index_1 slews,
    its slew thresholds index x derate apart (hd's shipped ramp gives the same times)."""
    lo, hi = thresholds(hdr)
    idx = np.asarray(slews, float)
    vals = np.outer(idx * hdr.derate / (hi - lo), [0.0, 1.0])
    return dataclasses.replace(hdr, driver_waveform=(idx, np.array([0.0, 1.0]), vals), driver_waveform_name=RAMP_NAME)


def kit_driven(t) -> dict[str, list[str]]:
    """{cell: pins} of the target's inputs that the catalogue gives the kit's ramp in its configuration."""
    from . import kit
    from .flop import of_target
    config = f"{t.library}-{t.netlist}"
    out = {cell: sorted(ck.kit_driver[config]) for _, cell, ck in t.each_cell() if config in ck.kit_driver}
    # a flop's inputs take the kit's ramp in every configuration (its decks start before the chains)
    return out | {kit.cell_name(t.library, fk.kind): sorted(fk.inputs) for fk in of_target(t).values()}


def index_slews(t) -> list[float]:
    """index_1 of the driver waveform: every shipped index_1 value of the target's cells."""
    vals = sorted({round(float(x), 9) for g in t.grids.values() for a in g.values() for x in a.index_1})
    if len(vals) < 2:
        raise DriverError(f"{t.tag}: fewer than two index_1 values for the driver waveform")
    return vals


def chain_edges(t: np.ndarray, volts: dict[int, np.ndarray], rises, vdd: float, hdr: Header, name: str) -> dict:
    """{'rise': [normalised edge, ...], 'fall': [...], 'clipped': {...}} of a chain run's
    SHAPE_STAGES; rises(k) says whether node k rises in this run."""
    lo, hi = thresholds(hdr)
    out: dict = {"rise": [], "fall": [], "clipped": {"below_start": 0.0, "past_end": 0.0}}
    for k in SHAPE_STAGES:
        e, c = edge_levels(t, volts[k], vdd, rises(k), lo, hi, f"{name} stage {k}")
        out["rise" if rises(k) else "fall"].append(e.tolist())
        for key in c:
            out["clipped"][key] = max(out["clipped"][key], c[key])
    return out


def library_shape(chains: dict[str, dict], hdr: Header) -> dict:
    """The library-wide shape from each cell's fan-out-of-one chain {cell: result}: per cell, the
    mean of its rising edges and the mean of its falling edges, mirrored; the shape, the median of
    all of them, level by level. Returned with the rise-only and fall-only medians, their largest
    difference and the largest clipped dip and swing past the rail."""
    lo, hi = thresholds(hdr)
    rises, falls, clipped = [], [], {"below_start": 0.0, "past_end": 0.0}
    for cell, r in sorted(chains.items()):
        d = r.get("driver_edges")
        if not d or not d.get("rise") or not d.get("fall"):
            raise DriverError(f"chain of {cell} has no edges for the driver shape")
        rises.append(np.mean(d["rise"], axis=0))
        falls.append(np.mean(d["fall"], axis=0))
        for k in clipped:
            clipped[k] = max(clipped[k], d["clipped"][k])
    shape = fold(rises + falls, lo, hi)
    r, f = fold(rises, lo, hi), fold(falls, lo, hi)
    return {"name": NAME, "levels": list(LEVELS), "shape": shape.tolist(), "rise_only": r.tolist(),
            "fall_only": f.tolist(), "rise_fall_largest": float(np.max(np.abs(r - f))),
            "cells": sorted(chains), "clipped": clipped}


def choose(figures: dict[str, dict]) -> tuple[str, str]:
    """The written driver from {driver: {'misses': [cells missing a chain, the arcs or their
    median], 'largest_chain_pct': float}}: one under which nothing misses, the smaller largest
    chain error if both; else the one leaving fewer cells out, then the smaller largest error.
    Returns (driver, why)."""
    if set(figures) != set(DRIVERS):
        raise DriverError(f"figures of {sorted(figures)}, not of {list(DRIVERS)}")
    key = lambda d: (len(set(figures[d]["misses"])), abs(figures[d]["largest_chain_pct"]), DRIVERS.index(d))
    best = min(DRIVERS, key=key)
    other = next(d for d in DRIVERS if d != best)
    n = len(set(figures[best]["misses"]))
    why = ("nothing misses under it" if n == 0 else f"it leaves {n} cell(s) out against {len(set(figures[other]['misses']))}")
    if len(set(figures[best]["misses"])) == len(set(figures[other]["misses"])):
        why += (f", and its largest chain error {abs(figures[best]['largest_chain_pct']):.2f}% is below "
                f"{abs(figures[other]['largest_chain_pct']):.2f}%")
    return best, why


def apply(targets: list, chain_res: dict, driver: str) -> dict[str, dict]:
    """Each target's header on the build's driver, and what its results record of it. chain: one
    shape per library and netlist from the fan-out-of-one chains of all its catalogue cells, those
    left out by signoff/exclude.toml included (their chains run in the excluded build), so that
    leaving a cell out does not move the shape; the excluded build gets the same shape. ramp: the
    kit's own (hd's normalized_driver_waveform, hdll's straight ramp)."""
    if driver not in DRIVERS:
        raise DriverError(f"driver must be one of {', '.join(DRIVERS)}, not {driver!r}")
    if driver == "ramp":
        return {t.tag: {"driver": "ramp", "name": t.hdr.driver_waveform_name if t.hdr.driver_waveform is not None
                        else "a straight ramp"} for t in targets}
    out = {}
    for w in (t for t in targets if not t.excluded):
        mine = [x for x in targets if x is w or x.written is w]
        chains = {}
        for x in reversed(mine):         # the written build's chain where a cell is in both
            chains |= {c: chain_res[("chain", x.tag, kind, 1)] for kind, c, _ in x.each_cell()}
        sh = library_shape(chains, w.hdr)
        # an excluded build of a flop alone has no grids of its own
        sh["index_1"] = sorted({s for x in mine if x.grids for s in index_slews(x)})
        for x in mine:
            pins = kit_driven(x)
            ramp = with_ramp(x.hdr, sh["index_1"])
            x.pin_hdr = {(c, p): ramp for c, ps in pins.items() for p in ps}
            x.hdr = with_shape(x.hdr, sh["shape"], sh["index_1"])
            out[x.tag] = {"driver": "chain", **sh, "kit_driven": pins}
            if pins:
                print(f"{x.tag}: " + ", ".join(f"{c} {'/'.join(ps)}" for c, ps in pins.items())
                      + f" driven by the kit's ramp ({RAMP_NAME}), as cells.toml says")
        print(f"{w.tag}: chain-shaped driver from {len(chains)} cells' fan-out-of-one chains; 0 to 1 over "
              f"{sh['shape'][-1]:.3f} slews, rise and fall medians apart by at most {sh['rise_fall_largest']:.3f} "
              f"slews; clipped: a dip of {sh['clipped']['below_start']:.3f} and a swing of "
              f"{sh['clipped']['past_end']:.3f} of the swing past the rails")
    return out


def restore(t, data: dict) -> None:
    """The target's headers as its results were made: the build's driver and each kit-driven
    pin's ramp (a target of fewer cells than the build keeps them all)."""
    kit_hdr = t.hdr
    t.hdr = header_of(kit_hdr, data)
    named = data["driver"].get("kit_driven", {})
    if not isinstance(named, dict) or not all(isinstance(p, list) and p for p in named.values()):
        raise DriverError(f"{t.tag}: the results' kit_driven does not map cells to pins: {named!r}")
    if named:
        ramp = with_ramp(kit_hdr, data["driver"]["index_1"])
        t.pin_hdr = {(c, p): ramp for c, ps in named.items() for p in ps}


def header_of(hdr: Header, data: dict) -> Header:
    """The header a build's results were made on: the chain shape where its results record one."""
    d = data.get("driver")
    if not isinstance(d, dict) or d.get("driver") not in DRIVERS:
        raise DriverError("the results record no driver; run characterise again")
    if d["driver"] == "ramp":
        return hdr
    return with_shape(hdr, d["shape"], d["index_1"], d["name"])
