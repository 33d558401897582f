from __future__ import annotations

from pathlib import Path

from . import UmberError
from . import cells, kit, ngspice
from .target import Target, models

PULL_OHMS = 10e6   # a driver holds against this pull, a floating output follows it


class LogicCheckError(UmberError):
    pass


def logic_misses(rows: list[tuple[dict, int]], volts: list[float], vdd: float) -> list[str]:
    """Vectors whose output lies more than 10% of the rail away from the function's value."""
    if len(rows) != len(volts):
        raise LogicCheckError(f"{len(rows)} vectors but {len(volts)} output voltages")
    bad = []
    for (env, want), v in zip(rows, volts):
        if abs(v - want * vdd) > 0.1 * vdd:
            bad.append(f"{env} -> {v:.3f} V, function gives {want}")
    return bad


def logic_rows(ck: cells.CellKind, out_pin: str) -> list[tuple[dict, int, int | None]]:
    """(inputs, expected level, level of the weak pull or None)."""
    f = ck.outputs[out_pin]
    tristate_out = out_pin in ck.three_state
    rows = []
    for env, want in f.truth_table(ck.inputs):
        if not tristate_out:
            rows.append((env, want, None))
        elif ck.enabled(out_pin, env):
            # the driver must hold against a pull to the other rail
            rows.append((env, want, 1 - want))
        else:
            # one DC point can't tell floating from a weak driver, so the output follows each rail
            rows += [(dict(env, pull=0), 0, 0), (dict(env, pull=1), 1, 1)]
    return rows


def deck(t: Target, cell: str, ck: cells.CellKind, rows: list) -> str:
    c = kit.corner(t.corner)
    out_pin = next(iter(ck.outputs))
    nodes = {p: f"n_{p.lower()}" for p in ck.inputs}
    nodes[out_pin] = "out"
    sources = [f"V{p} n_{p.lower()} 0 0" for p in ck.inputs]
    if rows[0][2] is not None:
        sources += ["VPULL pull 0 0", f"RPULL out pull {PULL_OHMS:g}"]
    vec = []
    for k, (env, _, pull) in enumerate(rows):
        vec += [f"alter V{p} = {env[p] * c.vdd:g}" for p in ck.inputs]
        if pull is not None:
            vec.append(f"alter VPULL = {pull * c.vdd:g}")
        vec += ["op", "let vo = v(out)", f'echo "UR v{k} = $&vo"']
    return ngspice.render("logic.sp", CELL=cell, NETLIST=t.netlist, CORNER=t.corner, PROCESS=c.process,
                          VDD=f"{c.vdd:g}", TEMP=f"{c.temp:g}", MODELS=models(c.process),
                          NETLIST_FILE=t.netlists[cell], SOURCES="\n".join(sources),
                          PORTS=kit.connect(t.ports[cell], nodes), VECTORS="\n".join(vec))


def logic_job(folder: Path, cell: str, ck: cells.CellKind, t: Target) -> dict:
    out_pin = next(iter(ck.outputs))
    rows = logic_rows(ck, out_pin)
    path = Path(folder) / f"{t.tag}.{cell}.logic.sp"
    path.write_text(deck(t, cell, ck, rows))
    vals = ngspice.run(path, [f"v{k}" for k in range(len(rows))])
    vdd = kit.corner(t.corner).vdd
    bad = logic_misses([(env, want) for env, want, _ in rows], [vals[f"v{k}"] for k in range(len(rows))], vdd)
    if bad:
        f = ck.outputs[out_pin]
        three = f", three_state '{ck.three_state[out_pin].text}'" if out_pin in ck.three_state else ""
        raise LogicCheckError(f"{path}: {cell} does not do '{f.text}'{three}: " + "; ".join(bad))
    return {"vectors": len(rows)}


def jobs(targets: list[Target]) -> list:
    return [(f"{t.tag} {cell} logic", logic_job, (cell, ck, t)) for t in targets for _, cell, ck in t.each_cell()]
