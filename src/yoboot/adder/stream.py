"""The operand stream both adders are simulated with: the same pseudo-random 8-bit pairs.

    python -m yoboot.adder.stream [--count N]      prints the stream and the expected sums
"""
from __future__ import annotations

import argparse
import random

BITS = 8
SEED = 20261216
COUNT = 16          # additions per energy run


def operands(count: int = COUNT, seed: int = SEED) -> list[tuple[int, int]]:
    """(a, b) pairs, uniform over 0..255 each; the first two pairs toggle every bit (0+0, 255+255)
    so every output net switches at least once in any run."""
    if count < 2:
        raise ValueError("the stream needs at least two additions")
    rng = random.Random(seed)
    pairs = [(0, 0), (2 ** BITS - 1, 2 ** BITS - 1)]
    pairs += [(rng.randrange(2 ** BITS), rng.randrange(2 ** BITS)) for _ in range(count - 2)]
    return pairs


def expected(pairs: list[tuple[int, int]]) -> list[int]:
    """The 9-bit sums (carry out as bit 8)."""
    return [a + b for a, b in pairs]


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--count", type=int, default=COUNT)
    a = ap.parse_args()
    for (x, y), s in zip(operands(a.count), expected(operands(a.count))):
        print(f"{x:3d} + {y:3d} = {s:3d}")


if __name__ == "__main__":
    main()
