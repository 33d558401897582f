from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from . import flop, kit
from .path_map import YOSYS, PathError, instances, read_area, tool

RTL = (ROOT / "rtl" / "chain.v", ROOT / "rtl" / "flop_pipe.v")
FLOP, STAGE = "sdfrtp_1", "inv_8"
STAGES = 11
PERIOD_S = 2e-9         # the 11-stage path and its setup take under 1 ns in every configuration


@dataclass
class FlopPathJob:
    library: str
    netlist: str
    corner: str
    lib: str                        # the written Liberty, mapped with and timed
    netlist_files: dict[str, str]   # cell -> the netlist characterised
    models: str
    process: str
    vdd: float
    temp: float
    clock_slew: float               # library units, the clock's input transition
    v_in: float                     # V, the input and output thresholds
    v_out: float
    time_scale: float               # s per library time unit
    cap_scale: float                # F per library capacitance unit
    inputs: list[str]               # the flop's inputs and outputs, by its pin names
    outputs: list[str]
    ties: dict[str, int]
    excluded: bool = False          # the excluded build's library, the flop being left out of the written one

    @property
    def name(self) -> str:
        return f"{self.library}-{self.netlist}{'-excluded' if self.excluded else ''}.{FLOP}.n{STAGES}"

    @property
    def flop(self) -> str:
        return kit.cell_name(self.library, FLOP)

    @property
    def stage(self) -> str:
        return kit.cell_name(self.library, STAGE)


def ties(fk: flop.FlopKind) -> dict[str, int]:
    """The scan pins low and the clear off, with which next_state must follow D alone."""
    out = {p: 0 for p, kind in fk.nextstate_type.items() if kind in ("scan_in", "scan_enable")}
    if fk.clear_pin:
        pin, level = fk.clear_pin
        out[pin] = 1 - level
    free = [p for p in fk.data if p not in out]
    if free != ["D"] or any(fk.next_state(**{p: out.get(p, v) for p in fk.next_state.inputs}) != v for v in (0, 1)):
        raise PathError(f"{fk.kind}: with {out} tied, next_state '{fk.next_state.text}' does not follow D alone")
    return out


# mapping

def techmap(job: FlopPathJob) -> str:
    """yosys/stages.v for the library, and the flop's stage module onto its cell."""
    prefix = kit.library_prefix(job.library)
    ports = [f"input {p.lower()}" for p in job.inputs] + [f"output {p.lower()}" for p in job.outputs]
    pins = ", ".join(f".{p}({p.lower()})" for p in job.inputs + job.outputs)
    return ((YOSYS / "stages.v").read_text().replace("@PREFIX@", prefix) +
            f"module stage_{FLOP} ({', '.join(ports)});\n  {job.flop} _TECHMAP_REPLACE_ ({pins});\nendmodule\n")


def map_design(folder: Path, job: FlopPathJob) -> tuple[Path, float]:
    """rtl/flop_pipe.v mapped as yosys/map.ys maps a chain, with no abc; the mapped netlist and
    its area."""
    mp, out, stat = (folder / f"{job.name}.{s}" for s in ("stages.v", "mapped.v", "stat.txt"))
    mp.write_text(techmap(job))
    ys = folder / f"{job.name}.ys"
    ys.write_text("\n".join([f"read_liberty -lib {job.lib}", "read_verilog " + " ".join(str(p) for p in RTL),
                             f"hierarchy -check -top top -chparam N {STAGES}", "proc", f"techmap -map {mp}", "flatten",
                             "hierarchy -check -top top", "opt_clean", f"tee -o {stat} stat -liberty {job.lib}",
                             f"write_verilog -noattr {out}"]) + "\n")
    p = subprocess.run([tool("yosys"), "-q", "-s", str(ys)], cwd=folder, capture_output=True, text=True)
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-4:])
        raise PathError(f"{job.name}: yosys failed:\n{tail}")
    counts = instances(out.read_text())
    want = {job.flop: 2, job.stage: STAGES}
    if counts != want:
        raise PathError(f"{job.name}: the mapped netlist holds {counts}, not {want}")
    return out, read_area(stat.read_text(), str(stat))
