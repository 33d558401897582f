from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import UmberError

DECKS = Path(__file__).resolve().parent / "decks"


class SimError(UmberError):
    pass


@dataclass
class DeckContext:
    """What every deck of a cell shares: its netlist, the corner and the model library."""
    netlist_file: str
    netlist: str      # plain or extracted
    corner: str
    process: str      # section of the model library
    vdd: float        # V
    temp: float       # degrees C
    models: str       # the model library's path


_PLACEHOLDER = re.compile(r"@([A-Z_0-9]+)@")


def render(template: str, **subs: object) -> str:
    """Fill @NAME@ placeholders of decks/<template>; an unfilled or unused one is an error."""
    text = (DECKS / template).read_text()
    used = set(_PLACEHOLDER.findall(text))
    missing = used - set(subs)
    if missing:
        raise SimError(f"deck template {template}: no value for {sorted(missing)}")
    unused = set(subs) - used
    if unused:
        raise SimError(f"deck template {template}: {sorted(unused)} not in the template")
    return _PLACEHOLDER.sub(lambda m: str(subs[m.group(1)]), text)


_BAD = re.compile(r"error|failed|abort|too small|singular|not found|can't find|no such", re.I)
_FIGURE = re.compile(r"^UR (\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_output(text: str, deck: Path | str, expect: list[str] | None = None) -> dict[str, float]:
    """The figures a deck printed as `UR name = value` lines. Any line that says error or failed
    (a failed measure prints both), a `UR` line that does not parse, a figure printed twice or an
    expected figure missing fails, naming the deck."""
    values: dict[str, float] = {}
    for line in text.splitlines():
        s = line.strip()
        if _BAD.search(s):
            raise SimError(f"{deck}: ngspice says: {s}")
        if s.startswith("UR"):
            m = _FIGURE.match(s)
            if not m:
                raise SimError(f"{deck}: line not parsed: {s}")
            if m.group(1) in values:
                raise SimError(f"{deck}: figure {m.group(1)} printed twice")
            values[m.group(1)] = float(m.group(2))
    if expect is not None:
        missing = [k for k in expect if k not in values]
        if missing:
            raise SimError(f"{deck}: figures missing: {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    return values


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice is not on PATH")
    return exe


# a fresh interpreter forks and runs the command, then writes the child's own peak resident set
# (KB): a child of the worker itself would carry the worker's resident set into its figure
_PEAK = ("import os, sys\n"
         "pid = os.fork()\n"
         "if pid == 0:\n"
         "    os.execvp(sys.argv[2], sys.argv[2:])\n"
         "_, status, ru = os.wait4(pid, 0)\n"
         "open(sys.argv[1], 'w').write(str(ru.ru_maxrss))\n"
         "sys.exit(os.waitstatus_to_exitcode(status))\n")


def run(deck: Path, expect: list[str] | None = None, usage: dict | None = None) -> dict[str, float]:
    """Run deck (in its own folder) with one thread; return its figures. usage, if given, takes
    the ngspice process's own peak resident memory (max_mb)."""
    deck = Path(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = deck.with_suffix(".out")
    cmd = [ngspice_exe(), "-b", deck.name]
    peak = deck.with_suffix(".peak")
    if usage is not None:
        peak.unlink(missing_ok=True)
        cmd = [sys.executable, "-c", _PEAK, peak.name] + cmd
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=deck.parent, stdout=f, stderr=subprocess.STDOUT, env=env,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SimError(f"{deck}: ngspice exited {proc.returncode}:\n{tail}")
    if usage is not None:
        try:
            usage["max_mb"] = int(peak.read_text()) / 1024
        except (OSError, ValueError) as e:
            raise SimError(f"{deck}: no peak memory figure: {e}") from None
    return parse_output(text, deck, expect)


def read_wrdata(path: Path, names: list[str], scale: str | None = "time") -> dict:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: the scale
    (first column, which must be named `scale` unless that is None) and the named vectors."""
    import numpy as np
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as e:
        raise SimError(f"{path}: {e}") from None
    head = [h.lower() for h in lines[0].split()]
    if len(head) < 2 or (scale is not None and head[0] != scale):
        raise SimError(f"{path}: first line is not a header of vector names")
    try:
        arr = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as e:
        raise SimError(f"{path}: a line does not parse: {e}") from None
    if arr.ndim != 2 or arr.shape[1] != len(head) or len(arr) < 2:
        raise SimError(f"{path}: rows do not have {len(head)} columns")
    out = {"scale": arr[:, 0]}
    for n in names:
        if n.lower() not in head:
            raise SimError(f"{path}: vector {n} not written")
        out[n] = arr[:, head.index(n.lower())]
    return out
