"""Pseudo-random dual-rail stimulus: a 7-bit maximal-length LFSR (x^7 + x^6 + 1), cut into k-bit
input vectors for a k-input cell, and the coverage rule every bench sequence must meet."""
import math


def lfsr_bits(count, seed=0x5A):
    state = seed & 0x7F or 1
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


CLOCK_SHAPES = ("trapezoid", "sine")
SINE_POINTS = 32   # PWL segments per sinusoidal period (interpolation error < 0.3 % of the swing)


def phase_pulse_pwl(bits, period, phase, vhigh, invert=False, shape="trapezoid"):
    """PWL points of a signal shaped like power clock `phase` (0..3) that carries bit n in cycle n.

    A BNCRL output follows its power clock when the bit is 1 and stays at 0 otherwise, so this is
    what a preceding stage on that phase would deliver (with ideal rather than stage-limited levels).
    shape "trapezoid": quarter-period rise, plateau, fall and rest.  shape "sine": one raised-cosine
    period per cycle, peaking where the trapezoid's plateau is centred (so the benches sample both at
    the same instant); a run of 1s is a plain sinusoid between 0 and vhigh.
    """
    if shape not in CLOCK_SHAPES:
        raise ValueError(f"clock shape {shape!r}: one of {', '.join(CLOCK_SHAPES)}")
    quarter = period / 4
    points = []
    for n, bit in enumerate(bits):
        level = vhigh if (bit ^ invert) else 0.0
        start = n * period + phase * quarter
        if shape == "trapezoid":
            points += [(start, 0.0), (start + quarter, level), (start + 2 * quarter, level),
                       (start + 3 * quarter, 0.0)]
        else:
            t0 = start - quarter / 2   # bump from t0 to t0 + period, peak at start + 1.5 quarters
            points += [(t0 + k * period / SINE_POINTS,
                        level * (1 - math.cos(2 * math.pi * k / SINE_POINTS)) / 2)
                       for k in range(SINE_POINTS)]
    if shape == "sine" and points[0][0] < 0:
        # phase 0 of cycle 0 starts half a quarter before t=0: start the source at 0 V there
        points = [(0.0, 0.0)] + [p for p in points if p[0] > 0]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def input_vectors(count, width, seed=0x5A):
    """Per-cycle input vectors of `width` bits: successive chunks of the LFSR stream.

    width 1 is the plain LFSR sequence (the buffer's stimulus)."""
    stream = lfsr_bits(count * width, seed)
    return [tuple(stream[n * width:(n + 1) * width]) for n in range(count)]


class CoverageError(RuntimeError):
    pass


def coverage(vectors, outputs):
    """What a sequence exercises. vectors[n] drives the output sample outputs[n] (already aligned);
    samples None are not checked (pipeline filling).  Returns (input combinations seen,
    (previous, new) output pairs seen) over checked samples."""
    combos, pairs, prev = set(), set(), None
    for vec, out in zip(vectors, outputs):
        if out is None:
            prev = None
            continue
        combos.add(tuple(vec))
        if prev is not None:
            pairs.add((prev, out))
        prev = out
    return combos, pairs


def require_coverage(vectors, outputs, width, what=""):
    """Raise unless every input combination and every previous/new output pair 00 01 10 11 occurs."""
    combos, pairs = coverage(vectors, outputs)
    want_combos = {tuple((n >> (width - 1 - i)) & 1 for i in range(width)) for n in range(2 ** width)}
    want_pairs = {(a, b) for a in (0, 1) for b in (0, 1)}
    missing = sorted(want_combos - combos), sorted(want_pairs - pairs)
    if missing[0] or missing[1]:
        raise CoverageError(f"{what}stimulus of {len(vectors)} cycles misses input combinations "
                            f"{missing[0]} and output transitions {missing[1]}; use more cycles")
    return combos, pairs
