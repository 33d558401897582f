"""Liberty function strings: parse, evaluate, unateness and sensitising side states.

Grammar (Liberty): ! and a trailing ' negate; & * or a space are AND; | + are OR; ^ is XOR;
parentheses group; 0 and 1 are constants. Precedence: NOT > AND > XOR > OR.
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from . import UmberError


class LogicError(UmberError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text: str) -> list[str]:
    toks: list[str] = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m.group(0).strip() == "" and m.end() >= len(text):
            break
        name, const, op = m.groups()
        if op is not None and op not in "!'&*|+^()":
            raise LogicError(f"function '{text}': character '{op}' not understood")
        tok = name or const or op
        # a space between two operands is AND
        if toks and (name or const or op in "(!") and (toks[-1] not in "!&*|+^(" ):
            toks.append("&")
        toks.append(tok)
        pos = m.end()
    return toks


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self):
        t = self.peek()
        self.i += 1
        return t

    def parse(self):
        if not self.toks:
            raise LogicError("empty function")
        e = self.or_()
        if self.peek() is not None:
            raise LogicError(f"function '{self.text}': unexpected '{self.peek()}'")
        return e

    def or_(self):
        e = self.xor()
        while self.peek() in ("|", "+"):
            self.take()
            e = ("or", e, self.xor())
        return e

    def xor(self):
        e = self.and_()
        while self.peek() == "^":
            self.take()
            e = ("xor", e, self.and_())
        return e

    def and_(self):
        e = self.not_()
        while self.peek() in ("&", "*"):
            self.take()
            e = ("and", e, self.not_())
        return e

    def not_(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.not_())
        e = self.atom()
        while self.peek() == "'":
            self.take()
            e = ("not", e)
        return e

    def atom(self):
        t = self.take()
        if t is None:
            raise LogicError(f"function '{self.text}': ends too early")
        if t == "(":
            e = self.or_()
            if self.take() != ")":
                raise LogicError(f"function '{self.text}': ')' missing")
            return e
        if t in ("0", "1"):
            return ("const", t == "1")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t):
            return ("var", t)
        raise LogicError(f"function '{self.text}': unexpected '{t}'")


def _eval(e, env: dict[str, bool]) -> bool:
    op = e[0]
    if op == "var":
        if e[1] not in env:
            raise LogicError(f"no value for input {e[1]}")
        return env[e[1]]
    if op == "const":
        return e[1]
    if op == "not":
        return not _eval(e[1], env)
    a, b = _eval(e[1], env), _eval(e[2], env)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def _vars(e, acc: set[str]) -> set[str]:
    if e[0] == "var":
        acc.add(e[1])
    elif e[0] in ("not",):
        _vars(e[1], acc)
    elif e[0] in ("and", "or", "xor"):
        _vars(e[1], acc)
        _vars(e[2], acc)
    return acc


@dataclass(frozen=True)
class SideState:
    """A sensitising assignment of an arc's side inputs and the arc's sense under it."""
    pin: str
    values: tuple[tuple[str, int], ...]  # sorted by pin name
    sense: str                           # positive_unate or negative_unate

    def when(self) -> str | None:
        """Liberty `when`, in the kit's form: (B&C), (!A1&S)."""
        if not self.values:
            return None
        return "(" + "&".join(n if v else "!" + n for n, v in self.values) + ")"

    def sdf_cond(self) -> str | None:
        """SDF condition, in the kit's form: B==1'b1&&C==1'b1."""
        if not self.values:
            return None
        return "&&".join(f"{n}==1'b{v}" for n, v in self.values)

    def label(self) -> str:
        return "_".join(f"{n}-{v}" for n, v in self.values) or "none"


class Function:
    def __init__(self, text: str):
        self.text = text
        self.expr = _Parser(text).parse()
        self.inputs = sorted(_vars(self.expr, set()))

    def __call__(self, **env: int) -> int:
        return int(_eval(self.expr, {k: bool(v) for k, v in env.items()}))

    def truth_table(self, pins: list[str]) -> list[tuple[dict[str, int], int]]:
        missing = set(self.inputs) - set(pins)
        if missing:
            raise LogicError(f"function '{self.text}' uses {sorted(missing)}, which are not input pins")
        rows = []
        for bits in itertools.product((0, 1), repeat=len(pins)):
            env = dict(zip(pins, bits))
            rows.append((env, self(**env)))
        return rows

    def side_states(self, pin: str, pins: list[str]) -> list[SideState]:
        """Every assignment of the other inputs under which pin toggles the output, with its sense,
        in a fixed order (binary count over the side pins sorted by name)."""
        if pin not in pins:
            raise LogicError(f"{pin} is not an input pin")
        side = sorted(p for p in pins if p != pin)
        out = []
        for bits in itertools.product((0, 1), repeat=len(side)):
            env = dict(zip(side, bits))
            lo, hi = self(**env, **{pin: 0}), self(**env, **{pin: 1})
            if lo != hi:
                out.append(SideState(pin, tuple(zip(side, bits)), "positive_unate" if hi else "negative_unate"))
        return out

    def timing_sense(self, pin: str, pins: list[str]) -> str:
        senses = {s.sense for s in self.side_states(pin, pins)}
        if not senses:
            raise LogicError(f"{pin} never changes '{self.text}'")
        return senses.pop() if len(senses) == 1 else "non_unate"
