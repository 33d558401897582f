from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, UmberError
from . import kit

RTL = ROOT / "rtl" / "chain.v"
YOSYS = ROOT / "yosys"


class PathError(UmberError):
    pass


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise PathError(f"{name} is not on PATH")
    return exe


@dataclass
class PathJob:
    library: str
    netlist: str
    excluded: bool
    kind: str
    cell: str
    n: int
    fanout: int
    lib: str                   # the Liberty mapped with and timed
    kit_lib: str               # the shipped Liberty, timed beside (comparison only)
    netlist_files: dict[str, str]   # cell -> the very netlist characterised
    models: str                # the corner's section of the model library (its .lib form)
    process: str
    corner: str
    ties: dict[str, int]       # side inputs, by pin name
    slews: dict[str, float]    # the input's transition (library units): the cell's characteristic slews
    vdd: float
    pin: str                   # the chain pin and the output, by the cell's pin names
    output: str
    time_scale: float          # s per library time unit

    @property
    def name(self) -> str:
        return (f"{self.library}-{self.netlist}{'-excluded' if self.excluded else ''}.{self.kind}."
                f"n{self.n}.fo{self.fanout}")


# mapping

def map_script(job: PathJob, folder: Path) -> tuple[Path, Path, Path]:
    """The yosys script of the job, its techmap file for the library, and where it writes."""
    prefix = kit.library_prefix(job.library)
    mp = folder / f"{job.name}.stages.v"
    mp.write_text((YOSYS / "stages.v").read_text().replace("@PREFIX@", prefix))
    out, stat = folder / f"{job.name}.mapped.v", folder / f"{job.name}.stat.txt"
    subs = {"KIND": job.kind, "LIB": job.lib, "RTL": str(RTL), "N": str(job.n), "FO": str(job.fanout),
            "MAP": str(mp), "STAT": str(stat), "OUT": str(out)}
    text = (YOSYS / "map.ys").read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", v)
    if "@" in text:
        raise PathError(f"yosys/map.ys: a placeholder left unfilled: {text[text.index('@'):][:20]}")
    ys = folder / f"{job.name}.ys"
    ys.write_text(text)
    return ys, out, stat


def instances(verilog: str) -> dict[str, int]:
    """{cell type: count} of a flat mapped netlist's instances."""
    out: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", verilog, re.M):
        t = m.group(1)
        if t in ("module", "input", "output", "wire", "assign", "inout", "reg"):
            continue
        out[t] = out.get(t, 0) + 1
    return out


def expected(job: PathJob) -> int:
    """N stages, the last load, and two more stage inputs on every chain node with fan-out 3."""
    return job.n + 1 + (job.fanout - 1) * job.n


def check_mapped(job: PathJob, counts: dict[str, int]) -> None:
    want = expected(job)
    if counts != {job.cell: want}:
        raise PathError(f"{job.name}: the mapped netlist holds {counts}, not {want} of {job.cell} alone")


def read_area(text: str, where: str) -> float:
    m = re.search(r"Chip area for (?:top )?module .*?:\s*([0-9.]+)", text)
    if not m:
        raise PathError(f"{where}: stat -liberty printed no chip area")
    return float(m.group(1))


def map_chain(folder: Path, job: PathJob) -> tuple[Path, float]:
    ys, out, stat = map_script(job, folder)
    p = subprocess.run([tool("yosys"), "-q", "-s", str(ys)], cwd=folder, capture_output=True, text=True)
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-4:])
        raise PathError(f"{job.name}: yosys failed:\n{tail}")
    check_mapped(job, instances(out.read_text()))
    return out, read_area(stat.read_text(), str(stat))
