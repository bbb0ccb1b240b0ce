"""The library's promises (spec/targets.toml): every figure with its limit and whether it is met today.

Read by the code that applies a limit (`limit(id)`) and by yoboot.targets, which measures each row.
"""
from __future__ import annotations

import functools
import tomllib
from dataclasses import dataclass

from .library import ROOT

TARGETS = ROOT / "spec" / "targets.toml"
SENSES = ("max", "min")
FIELDS = {"id", "what", "limit", "sense", "unit", "where", "met", "issue", "cells"}
OPTIONAL = {"issue", "cells"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    id: str
    what: str
    limit: float
    sense: str          # "max": holds when measured <= limit; "min": when measured >= limit
    unit: str
    where: str
    met: bool
    issue: int | None = None
    cells: tuple[str, ...] = ()   # the cells a per-cell figure covers (none: every cell it names in `what`)

    def holds(self, value: float) -> bool:
        return value <= self.limit if self.sense == "max" else value >= self.limit


@functools.lru_cache(maxsize=None)
def targets(path=TARGETS) -> tuple[Target, ...]:
    rows = tomllib.loads(path.read_text()).get("target", [])
    out, seen = [], set()
    for r in rows:
        unknown, missing = set(r) - FIELDS, FIELDS - OPTIONAL - set(r)
        if unknown or missing:
            raise SpecError(f"{path.name}: row {r.get('id', '?')}: "
                            + (f"unknown fields {sorted(unknown)}" if unknown else f"missing {sorted(missing)}"))
        if r["sense"] not in SENSES:
            raise SpecError(f"{path.name}: row {r['id']}: sense {r['sense']!r} is not one of {SENSES}")
        if r["id"] in seen:
            raise SpecError(f"{path.name}: row {r['id']} twice")
        seen.add(r["id"])
        out.append(Target(**{**r, "cells": tuple(r.get("cells", ()))}))
    return tuple(out)


def target(id_: str) -> Target:
    for t in targets():
        if t.id == id_:
            return t
    raise SpecError(f"no target {id_!r} in {TARGETS.name}")


def limit(id_: str) -> float:
    return target(id_).limit
