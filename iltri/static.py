"""Behaviour data of static (combinational) cells from their truth table: the
functional VECTORS (Iltri specification, section 4.3) and the characteriser's
ARCS (section 3.5), so that each static cell's file states its function once
(`truth`: inputs in order -> output levels) and takes both lists from here.

VECTORS: every input code in counting order, then the first code again, so
that each input both rises and falls at least once; each step expects every
output of the truth table.

ARCS: for each input and each edge, every code of the other inputs under
which the edge moves an output; the arc sets the code before the edge (one
setup state) and lists each output that switches, with its edge.
"""
from __future__ import annotations

from itertools import product
from typing import Callable


def codes(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def vectors(inputs: list[str], truth: Callable[[dict], dict]) -> list[dict]:
    seq = codes(inputs)
    seq.append(seq[0])
    return [{"in": dict(c), "out": dict(truth(c))} for c in seq]


def arcs(inputs: list[str], truth: Callable[[dict], dict]) -> list[dict]:
    out = []
    for pin in inputs:
        for edge, (v0, v1) in (("rise", (0, 1)), ("fall", (1, 0))):
            for c in codes([p for p in inputs if p != pin]):
                before, after = dict(c, **{pin: v0}), dict(c, **{pin: v1})
                q0, q1 = truth(before), truth(after)
                moved = [(o, "rise" if q1[o] else "fall") for o in q0 if q0[o] != q1[o]]
                if moved:
                    out.append(dict(pin=pin, edge=edge,
                                    setup=[{p: before[p] for p in inputs}], outputs=moved))
    return out


def function_value(expr: str, levels: dict[str, int]) -> int:
    """The value of a Liberty `function` expression (pins, 0, 1, !, ', &, *,
    space as AND, |, +, ^, parentheses) at the given pin levels; raises on
    anything else."""
    import re

    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01!'&*|+^()]|\S", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise ValueError(f"{expr!r}: ends too early")
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"{expr!r}: ')' expected")
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t) and t in levels:
            v = levels[t]
        else:
            raise ValueError(f"{expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = atom()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"{expr!r}: text after the expression")
    return v


def function_misses(function: dict[str, str], vectors: list[dict]) -> list[str]:
    """Steps of `vectors` (each step's inputs complete) where an output's
    Liberty `function` disagrees with the step's expected level."""
    misses = []
    for k, st in enumerate(vectors):
        for out, expr in function.items():
            want = st["out"].get(out)
            if want is None:
                misses.append(f"step {k}: no expected {out}")
            elif function_value(expr, st["in"]) != want:
                misses.append(f"step {k}: {out} = {expr} gives {1 - want}, expected {want}")
    return misses
