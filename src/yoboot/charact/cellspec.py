"""What the benches need to know about a cell, read from its facts (cells/<CELL>/cell.toml, or a
dict passed in by a test): dual-rail input pairs, outputs, clock and supply pins, bootstrap nodes,
and the logic function F(true inputs) as a Liberty/Verilog expression (& | ^ ! and parentheses).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from .. import library

OUTPUTS = ("OUT", "OUTB")
CLOCKS = ("phi0", "phi2", "phi3")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
# the complement rail of input X is XN (A/AN) or, for the buffer, XB (IN/INB)
COMPLEMENT_SUFFIXES = ("N", "B")
_EXPR_TOKENS = re.compile(r"\s*(?:([A-Za-z_]\w*)|([&|^!()]))")


class CellSpecError(ValueError):
    pass


@dataclass(frozen=True)
class CellSpec:
    name: str
    pairs: tuple          # ((true, complement), ...) in pin order
    logic: str
    bootstrap_nodes: tuple

    @property
    def inputs(self) -> list[str]:
        """True input names, in pin order (the variables of `logic`)."""
        return [t for t, _ in self.pairs]

    @property
    def input_pins(self) -> list[str]:
        return [p for pair in self.pairs for p in pair]

    @property
    def pins(self) -> list[str]:
        return self.input_pins + list(OUTPUTS) + list(CLOCKS) + list(SUPPLIES)

    def evaluate(self, values: dict) -> int:
        """F for {true input: 0/1}."""
        return evaluate(self.logic, values)

    def vectors(self):
        """Every assignment of the true inputs, as dicts, in counting order (first input = MSB)."""
        for bits in itertools.product((0, 1), repeat=len(self.pairs)):
            yield dict(zip(self.inputs, bits))

    def vector_with_output(self, f: int) -> dict:
        """First input assignment (counting order) with F = f: the stimulus of a phi0 -> OUT/OUTB arc."""
        for v in self.vectors():
            if self.evaluate(v) == f:
                return v
        raise CellSpecError(f"{self.name}: F = {self.logic} is never {f}")

    def sensitising(self, inp: str) -> dict:
        """First assignment of the other inputs under which F follows `inp` (F(inp=0) != F(inp=1))."""
        for v in self.vectors():
            if v[inp] == 0 and self.evaluate(v) != self.evaluate({**v, inp: 1}):
                return {k: b for k, b in v.items() if k != inp}
        raise CellSpecError(f"{self.name}: F = {self.logic} does not depend on {inp}")


def _parse(expr: str):
    """Tokens of a logic expression; rejects anything but names, & | ^ ! and parentheses."""
    pos, toks = 0, []
    expr = expr.strip()
    while pos < len(expr):
        m = _EXPR_TOKENS.match(expr, pos)
        if not m or m.end() == pos:
            raise CellSpecError(f"logic {expr!r}: unexpected text at {expr[pos:]!r}")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
    return toks


def evaluate(expr: str, values: dict) -> int:
    """Evaluate with the usual precedence ! > & > ^ > | (Verilog's, and Liberty's)."""
    toks = _parse(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(expected=None):
        nonlocal pos
        t = peek()
        if t is None or (expected and t != expected):
            raise CellSpecError(f"logic {expr!r}: expected {expected or 'an operand'}, got {t!r}")
        pos += 1
        return t

    def unary():
        t = take()
        if t == "!":
            return 1 - unary()
        if t == "(":
            v = binary(0)
            take(")")
            return v
        if t in "&|^)":
            raise CellSpecError(f"logic {expr!r}: operator {t!r} where an operand belongs")
        if t not in values:
            raise CellSpecError(f"logic {expr!r}: {t} is not an input ({', '.join(values)})")
        return int(values[t])

    levels = ("|", "^", "&")

    def binary(level):
        if level == len(levels):
            return unary()
        v = binary(level + 1)
        while peek() == levels[level]:
            take()
            r = binary(level + 1)
            v = v | r if levels[level] == "|" else v ^ r if levels[level] == "^" else v & r
        return v

    v = binary(0)
    if peek() is not None:
        raise CellSpecError(f"logic {expr!r}: trailing {toks[pos:]}")
    return v


def from_facts(name: str, facts: dict) -> CellSpec:
    pins = facts.get("pins")
    if not pins:
        raise CellSpecError(f"{name}: facts have no [pins]")
    signal_in = [p for p, d in pins.items() if d.get("direction") == "input" and d.get("use") == "signal"]
    if len(signal_in) % 2 or not signal_in:
        raise CellSpecError(f"{name}: signal inputs {signal_in} are not dual-rail pairs")
    pairs = []
    for true, comp in zip(signal_in[0::2], signal_in[1::2]):
        if comp not in (true + s for s in COMPLEMENT_SUFFIXES):
            raise CellSpecError(f"{name}: input {comp} does not follow {true} as its complement rail")
        pairs.append((true, comp))
    spec = CellSpec(name, tuple(pairs), facts["logic"], tuple(facts.get("bootstrap_nodes", ("BOOT", "BOOTB"))))
    missing = [p for p in spec.pins if p not in pins]
    extra = [p for p in pins if p not in spec.pins]
    if missing or extra:
        raise CellSpecError(f"{name}: pins missing {missing}, unexpected {extra}")
    if len(spec.bootstrap_nodes) != 2:
        raise CellSpecError(f"{name}: bootstrap_nodes must name the OUT side and the OUTB side")
    for v in spec.vectors():   # every variable known, expression well formed
        spec.evaluate(v)
    for inp in spec.inputs:
        spec.sensitising(inp)
    return spec


def spec(cell: str, facts: dict | None = None) -> CellSpec:
    """The library cell's spec, or one from facts given explicitly (cells outside cells/)."""
    return from_facts(cell, facts if facts is not None else library.facts(cell))
