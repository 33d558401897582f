from __future__ import annotations

from . import UmberError

BRACKET_STEPS = 40       # most steps of one bracket, halvings and secant steps together
RESOLUTION = 0.1e-12     # a bracket this narrow ends the bisection (s)
DOUBLINGS = 8            # most doublings of the reference separation
SETTLED = 0.001          # clock-to-Q at twice the reference moves less than this share
DEGRADE = 0.10           # clock-to-Q may grow by this share at a constraint
STEP_MAX = 5e-12         # the step of every constraint and flop deck is at most this (s)


class ConstraintError(UmberError):
    pass


# The decks below run in ngspice's .control section, so the models load once for a whole search.
# The caller gives three blocks of control lines: `apply` moves the sources to the separation in
# the vector sep (alter @V[pwl] = [ ... $&t ... ]), `run` is the transient, and `judge` leaves
# ok = 1 where the cell passes at sep, else 0 (or `measure` leaves m, the figure to settle).
# Vectors kept across runs are made before the first transient, in the const plot, and every
# run's own plot is destroyed after it.

def reference_control(start: float, apply: list[str], run: list[str], measure: list[str],
                      doublings: int = DOUBLINGS, settled: float = SETTLED, suffix: str = "",
                      judge: list[str] | None = None, unit: float = 1e-12) -> list[str]:
    """Lines that double the separation from start until the measure m moves by less than
    settled: ref and mref hold the last separation and its measure, ref_done = 1 where it settled.
    With judge, each run is also judged against its own measure, and far_ok holds the last run's
    judgement, so that a bisection from ref need not run its far end again."""
    def judged(m: str) -> list[str]:
        if judge is None:
            return []
        return ["let mkeep = mref", f"let mref = {m}"] + judge + ["let far_ok = ok", "let mref = mkeep"]

    out = [f"let ref = {start:.6e}", "let sep = ref", "let mref = 0", "let mnext = 0", "let ref_done = 0",
           "let k = 0", "let ok = 0", "let far_ok = 0", "let mkeep = 0"]
    out += apply + run + measure + judged("m") + ["let mref = m", "destroy all"]
    out += [f"while k < {doublings}", "let sep = 2 * ref"]
    out += apply + run + measure + judged("m")
    out += ["let mnext = m", "destroy all",
            f"if abs(mnext - mref) < {settled:g} * abs(mref)", "let ref_done = 1", "let ref = sep",
            "let mref = mnext", "break", "end",
            "let ref = sep", "let mref = mnext", "let k = k + 1", "end",
            f'echo "UR ref_done{suffix} = $&ref_done"', f'echo "UR doublings{suffix} = $&k"']
    out += exact_echo("ref", "ref", suffix) + exact_echo("mref", "mref", suffix, unit)
    return out


def bisect_control(far: str | float, near: str | float, apply: list[str], run: list[str], judge: list[str],
                   steps: int = BRACKET_STEPS, resolution: float = RESOLUTION, suffix: str = "",
                   far_judged: bool = False, seed: str | None = None, width: float = 0.0,
                   measure: list[str] | None = None, limit: str | None = None,
                   far_measure: str | None = None) -> list[str]:
    """Lines that judge both ends of the bracket (far must pass, near must fail) and then narrow
    it to resolution: hi is the least separation found to pass. far and near are numbers or
    vector names. far_judged: far_ok already holds the far end's judgement (reference_control
    with judge), and far_measure its measure where there is one.
    seed: an expression (of earlier points' found values) near which the constraint is looked for
    first: seed + width and seed - width are judged, each inside the bracket, and a passing one
    becomes its far end, a failing one its near end; an end still unjudged is then judged as
    without a seed. The bracket's ends are judged runs either way.
    measure and limit: every run also leaves m (a clock-to-Q, negative where Q never crossed),
    and g = m - limit is continuous in the separation where Q crosses. Once the far end passes
    with g < 0 and the near end fails with g > 0 (a late capture), each step takes the Illinois
    estimate of g's root, at least 0.45 resolution inside the bracket; while either end lacks
    its g, or without a measure, each step halves the bracket. The judge alone moves the ends."""
    def val(x):
        return f"{x:.6e}" if isinstance(x, float) else x

    if (measure is None) != (limit is None):
        raise ConstraintError("a secant search needs both a measure and its limit")
    secant = measure is not None
    inside = 0.45 * resolution

    def probe() -> list[str]:
        out = apply + run + judge
        if secant:
            out += ["let m = -1"] + measure + [f"let g = m - ({limit})"]
        return out

    def take(end: str) -> list[str]:
        # a passing end keeps g where Q crossed inside the limit, a failing end where Q crossed late
        if not secant:
            return []
        sign = "<" if end == "hi" else ">"
        return [f"let g_{end} = g", f"let gv_{end} = 0", f"if m > 0 & g {sign} 0", f"let gv_{end} = 1", "end"]

    out = [f"let hi = {val(far)}", f"let lo = {val(near)}", "let near_ok = 1", "let n = 0", "let ok = 0",
           f"let need_far = {0 if far_judged else 1}", "let need_near = 1", "let narrow = 0", "let nsec = 0",
           "let m = -1", "let g = 0", "let g_hi = 0", "let g_lo = 0", "let gv_hi = 0", "let gv_lo = 0", "let side = 0"]
    if not far_judged:
        out.insert(2, "let far_ok = 0")
    elif secant and far_measure is not None:
        out += [f"let m = {far_measure}", f"let g = m - ({limit})"] + take("hi")
    if seed is not None:
        if not width > 0:
            raise ConstraintError(f"a seeded bracket needs a width, not {width!r}")
        out += [f"let s_hi = {seed} + {width:.6e}", f"let s_lo = {seed} - {width:.6e}"]
        for end in ("s_hi", "s_lo"):
            out += [f"if {end} < hi & {end} > lo", f"let sep = {end}"] + probe()
            out += ["if ok > 0", "let hi = sep", "let far_ok = 1", "let need_far = 0"] + take("hi")
            out += ["else", "let lo = sep", "let near_ok = 0", "let need_near = 0"] + take("lo")
            out += ["end", "let narrow = narrow + 1", "destroy all", "end"]
    ends = (("hi", "far_ok", "need_far"),) if not far_judged else ()
    for end, flag, need in ends + (("lo", "near_ok", "need_near"),):
        out += [f"if {need} > 0", f"let sep = {end}"] + probe() + [f"let {flag} = ok"] + take(end)
        out += ["destroy all", "end"]
    step = ["let sep = (hi + lo) / 2"]
    if secant:
        step += ["if gv_hi > 0 & gv_lo > 0", "let sep = lo + g_lo * (hi - lo) / (g_lo - g_hi)",
                 f"if sep > hi - {inside:.6e}", f"let sep = hi - {inside:.6e}", "end",
                 f"if sep < lo + {inside:.6e}", f"let sep = lo + {inside:.6e}", "end", "let nsec = nsec + 1", "end"]
    # Illinois: an end kept twice running has its g halved, so the estimate moves off it
    keep_lo = ["if side > 0", "let g_lo = g_lo / 2", "end", "let side = 1"] if secant else []
    keep_hi = ["if side < 0", "let g_hi = g_hi / 2", "end", "let side = -1"] if secant else []
    out += ["if far_ok > 0", "if near_ok < 1",
            f"while n < {steps}", f"if hi - lo < {resolution:.6e}", "break", "end"] + step + probe()
    out += ["if ok > 0", "let hi = sep"] + take("hi") + keep_lo + ["else", "let lo = sep"] + take("lo") + keep_hi
    out += ["end", "destroy all", "let n = n + 1", "end", "end", "end",
            f'echo "UR far_ok{suffix} = $&far_ok"', f'echo "UR near_ok{suffix} = $&near_ok"',
            f'echo "UR steps{suffix} = $&n"', f'echo "UR secant{suffix} = $&nsec"', f'echo "UR narrow{suffix} = $&narrow"',
            "let wide = need_far + need_near", f'echo "UR wide{suffix} = $&wide"']
    out += exact_echo("sep", "hi", suffix) + exact_echo("lo", "lo", suffix)
    return out


FIGURES = ["far_ok", "near_ok", "sep", "lo", "steps", "secant"]


def exact_echo(name: str, vector: str, suffix: str = "", unit: float = 1e-12) -> list[str]:
    """Lines that print a figure as a whole count of unit and the rest, since echo gives six digits
    alone: a found hold of -240.5878 ps printed as -240.588 ps fails where the cell passes."""
    whole, rest = f"{name}{suffix}_whole", f"{name}{suffix}_rest"
    return [f"let {whole} = floor({vector} / {unit:g})", f"let {rest} = {vector} / {unit:g} - {whole}",
            f'echo "UR {whole} = $&{whole}"', f'echo "UR {rest} = $&{rest}"', f'echo "UR {name}{suffix}_unit = {unit:g}"']


def exact_value(values: dict[str, float], name: str) -> float | None:
    """A figure printed by exact_echo, None where a part is missing."""
    whole, rest, unit = (values.get(f"{name}_{k}") for k in ("whole", "rest", "unit"))
    if whole is None or rest is None or unit is None:
        return None
    # six digits print a whole count below a million exactly, and round a rest near 1 up to 1
    if not (whole == int(whole) and abs(whole) < 1e6 and 0 <= rest <= 1):
        raise ConstraintError(f"{name}: {whole:g} and {rest:g} are not a whole count of {unit:g} and its rest")
    return (whole + rest) * unit


def read_bisection(values: dict[str, float], point: str, resolution: float = RESOLUTION, suffix: str = "") -> float:
    """The separation a bisection found, or ConstraintError naming the point: the far end failed,
    the near end passed, or the bracket is still wider than resolution after the last step."""
    values = {k: (exact_value(values, k + suffix) if k in ("sep", "lo") else values.get(k + suffix)) for k in FIGURES}
    missing = [k for k, v in values.items() if v is None]
    if missing:
        raise ConstraintError(f"{point}: the bisection printed no {', '.join(missing)}")
    if values["far_ok"] < 0.5:
        raise ConstraintError(f"{point}: the far end of the bracket fails, so nothing brackets the constraint")
    if values["near_ok"] > 0.5:
        raise ConstraintError(f"{point}: the near end of the bracket passes, so nothing brackets the constraint")
    width = values["sep"] - values["lo"]
    if width > resolution * (1 + 1e-9):
        raise ConstraintError(f"{point}: the bracket is {width * 1e12:.3g} ps wide after {values['steps']:g} "
                              f"steps ({values['secant']:g} by secant), not {resolution * 1e12:g} ps")
    return values["sep"]


def read_reference(values: dict[str, float], point: str, suffix: str = "") -> tuple[float, float]:
    """(separation, its measure) of a reference search, or ConstraintError where it did not settle."""
    values = {k: (exact_value(values, k + suffix) if k in ("ref", "mref") else values.get(k + suffix))
              for k in ("ref", "mref", "ref_done", "doublings")}
    for k, v in values.items():
        if v is None:
            raise ConstraintError(f"{point}: the reference search printed no {k}")
    if values["ref_done"] < 0.5:
        raise ConstraintError(f"{point}: clock-to-Q still moves by {SETTLED:.1%} or more after "
                              f"{values['doublings']:g} doublings of the reference separation")
    return values["ref"], values["mref"]


def start_separation(related_slew: float, constrained_slew: float, slowest_cq: float, derate: float,
                     lower: float, upper: float) -> float:
    """Both full ramps plus twice the slowest clock-to-Q: a slew is index_1 times derate between
    the thresholds lower and upper (shares of the swing), so a full ramp is slew / (upper - lower)."""
    if not 0 <= lower < upper <= 1:
        raise ConstraintError(f"slew thresholds {lower:g} and {upper:g} are not two shares of the swing in order")
    full = (related_slew + constrained_slew) * derate / (upper - lower)
    return full + 2 * slowest_cq


def criterion_matches(kit_pct: float | None, where: str) -> None:
    """The project's criterion against the kit's violation_delay_degrade_pct, where it gives one."""
    if kit_pct is not None and abs(kit_pct - 100 * DEGRADE) > 1e-9:
        raise ConstraintError(f"{where}: the kit's violation_delay_degrade_pct is {kit_pct:g}, "
                              f"the project's criterion {100 * DEGRADE:g}")
