"""Capacitance accounting of an extracted netlist against Magic's .ext file of the same extraction.

Magic's .ext holds, per node, its capacitance to substrate (`node "N" R C ...`) and every coupling
capacitance between two nodes (`cap "A" "B" C`), in aF.  A netlist, plain or with extresist's R
network (node N split into N, N.t0, N.n1, ...), must present each node with exactly that: the
substrate capacitance once, to the substrate node, and each coupling once, between the two nodes.

    python -m yoboot.extract.capcheck build/ext/BN_BUF_1.ext build/ext/BN_BUF_1.pex.spice [NODE ...]

prints the per-node balance (and every capacitor and device terminal on the NODEs given); exits 1
when a node's capacitance in the netlist differs from the .ext.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# ext2spice writes couplings under ~1 aF as 0 or leaves them out (BN_BUF_1: 0.80 aF INB-a_177_74#)
ABS_TOL_AF = 1.0
REL_TOL = 1e-3
SPLIT_SUFFIX = re.compile(r"\.[tn]\d+$")   # extresist's sub-node names: N.t3 (terminal), N.n0 (junction)


@dataclass
class Ext:
    substrate: str
    sub: dict[str, float]                                  # node -> aF to substrate
    coup: dict[frozenset, float]                           # {a, b} -> aF
    aliases: dict[str, str] = field(default_factory=dict)  # `equiv` name -> node with a `node` line

    def names(self) -> set[str]:
        return set(self.sub) | {self.substrate} | {n for k in self.coup for n in k}


@dataclass
class Netlist:
    caps: list[tuple[str, str, float]] = field(default_factory=list)   # (n1, n2, aF)
    devices: list[tuple[str, list[str], dict[str, str]]] = field(default_factory=list)


def read_ext(path: Path) -> Ext:
    text = Path(path).read_text()
    sub = {m.group(1): float(m.group(2))
           for m in re.finditer(r'^node "([^"]+)" \S+ ([-\d.eE+]+)', text, re.M)}
    m = re.search(r'^substrate "([^"]+)"', text, re.M)
    if not m:
        raise ValueError(f"{path}: no substrate node")
    substrate = m.group(1)
    nodes = set(sub) | {substrate}
    # `equiv "A" "B"` (flattened cells): both names are one node, the one with a `node` line
    aliases: dict[str, str] = {}
    pending = re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M)
    while pending:
        left = []
        for pair in pending:
            known = [n if n in nodes else aliases[n] for n in pair if n in nodes or n in aliases]
            if not known:
                left.append(pair)
                continue
            aliases.update({n: known[0] for n in pair if n not in nodes})
        if len(left) == len(pending):
            raise ValueError(f"{path}: equiv without a node: {left}")
        pending = left
    canon = lambda n: aliases.get(n, n)
    coup: dict[frozenset, float] = defaultdict(float)
    for c in re.finditer(r'^cap "([^"]+)" "([^"]+)" ([-\d.eE+]+)', text, re.M):
        coup[frozenset((canon(c.group(1)), canon(c.group(2))))] += float(c.group(3))
    return Ext(substrate, sub, dict(coup), aliases)


def _farads(v: str) -> float:
    m = re.fullmatch(r"([-\d.eE+]+)([munpfa]?)f?", v.lower())
    if not m:
        raise ValueError(f"capacitance {v!r}")
    return float(m.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}[m.group(2)]


def read_netlist(path: Path, cell: str) -> Netlist:
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{path}: no .subckt {cell}")
    net = Netlist()
    for line in m.group(0).splitlines():
        tok = line.split("$")[0].split()
        if not tok:
            continue
        if tok[0][0] in "Cc" and len(tok) >= 4:
            net.caps.append((tok[1], tok[2], _farads(tok[3]) * 1e18))
        elif tok[0][0] in "Xx":
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            pins = [t for t in tok[1:] if "=" not in t]
            net.devices.append((tok[0], pins[:-1], {"model": pins[-1], **params}))
    return net


def original(name: str, ext: Ext) -> str:
    """The .ext node a netlist node belongs to (extresist drops the '#' of generated names; a
    flattened cell's netlist names its substrate 0)."""
    if name == "0":
        return ext.substrate
    nodes = ext.names()
    base = SPLIT_SUFFIX.sub("", name)
    for cand in (name, name + "#", base, base + "#"):
        cand = ext.aliases.get(cand, cand)
        if cand in nodes:
            return cand
    raise KeyError(f"netlist node {name!r} belongs to no node of the .ext")


@dataclass
class Balance:
    ground_ext: dict[str, float]          # node -> aF to substrate in the .ext
    ground_net: dict[str, float]          # node -> aF to substrate in the netlist (all sub-nodes)
    coup_ext: dict[frozenset, float]
    coup_net: dict[frozenset, float]

    def node_total(self, node: str, which: str) -> float:
        g = (self.ground_ext if which == "ext" else self.ground_net).get(node, 0.0)
        c = self.coup_ext if which == "ext" else self.coup_net
        return g + sum(v for k, v in c.items() if node in k)

    def mismatches(self) -> list[str]:
        out = []
        for n in sorted(set(self.ground_ext) | set(self.ground_net)):
            a, b = self.ground_ext.get(n, 0.0), self.ground_net.get(n, 0.0)
            if not close(a, b):
                out.append(f"{n}: {b:.2f} aF to substrate in the netlist, {a:.2f} aF in the .ext")
        for k in sorted(set(self.coup_ext) | set(self.coup_net), key=sorted):
            a, b = self.coup_ext.get(k, 0.0), self.coup_net.get(k, 0.0)
            if not close(a, b):
                out.append(f"{' - '.join(sorted(k))}: {b:.2f} aF coupling in the netlist, {a:.2f} aF in the .ext")
        return out


def close(a: float, b: float) -> bool:
    return abs(a - b) <= ABS_TOL_AF + REL_TOL * max(abs(a), abs(b))


def balance(ext: Ext, net: Netlist) -> Balance:
    sub = ext.substrate
    ground_ext: dict[str, float] = {n: v for n, v in ext.sub.items() if n != sub}
    coup_ext: dict[frozenset, float] = {}
    for k, v in ext.coup.items():
        if sub in k and len(k) == 2:          # a coupling to the substrate node is substrate capacitance
            (n,) = k - {sub}
            ground_ext[n] = ground_ext.get(n, 0.0) + v
        elif len(k) == 2:
            coup_ext[k] = v
    ground_net: dict[str, float] = defaultdict(float)
    coup_net: dict[frozenset, float] = defaultdict(float)
    for a, b, v in net.caps:
        oa, ob = original(a, ext), original(b, ext)
        if oa == ob:
            if oa != sub:
                raise ValueError(f"capacitor {a}-{b} has both ends on node {oa}")
            continue
        if sub in (oa, ob):
            ground_net[ob if oa == sub else oa] += v
        else:
            coup_net[frozenset((oa, ob))] += v
    return Balance(ground_ext, dict(ground_net), coup_ext, dict(coup_net))


def describe(node: str, ext: Ext, net: Netlist) -> list[str]:
    """Every capacitor and device terminal on `node` (all its sub-nodes) in the netlist."""
    lines = []
    for a, b, v in net.caps:
        if node in (original(a, ext), original(b, ext)):
            lines.append(f"  C {a:>12s} {b:>12s} {v:9.2f} aF")
    for name, pins, p in net.devices:
        for term, pin in zip(("d", "g", "s", "b"), pins):
            if original(pin, ext) == node:
                extra = ""
                if term in "ds":
                    a_, p_ = ("ad", "pd") if term == "d" else ("as", "ps")
                    extra = f" {a_}={p.get(a_)} {p_}={p.get(p_)}"
                lines.append(f"  {name:4s} {term} ({pin}) {p['model']} w={p.get('w')} l={p.get('l')}{extra}")
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("ext", type=Path)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("nodes", nargs="*")
    ap.add_argument("--cell", help="subcircuit name (default: the .ext file's name)")
    a = ap.parse_args(argv)
    cell = a.cell or a.ext.name.removesuffix(".ext")
    ext, net = read_ext(a.ext), read_netlist(a.netlist, cell)
    bal = balance(ext, net)
    for n in a.nodes:
        print(f"{n}: substrate {bal.ground_net.get(n, 0):.2f} aF (.ext {bal.ground_ext.get(n, 0):.2f}), "
              f"total with couplings {bal.node_total(n, 'net'):.2f} aF (.ext {bal.node_total(n, 'ext'):.2f})")
        print("\n".join(describe(n, ext, net)))
    bad = bal.mismatches()
    print(f"{a.netlist}: {len(bad)} capacitance mismatches against {a.ext}")
    for b in bad:
        print("  " + b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
