"""Pseudo-random dual-rail stimulus: a 7-bit maximal-length LFSR (x^7 + x^6 + 1)."""


def lfsr_bits(count, seed=0x5A):
    state = seed & 0x7F or 1
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def phase_pulse_pwl(bits, period, phase, vhigh, invert=False):
    """PWL points of a signal shaped like power clock `phase` (0..3) that carries bit n in cycle n.

    A BNCRL output follows its power clock when the bit is 1 and stays at 0 otherwise, so this is
    what a preceding stage on that phase would deliver (with ideal rather than stage-limited levels).
    """
    quarter = period / 4
    points = []
    for n, bit in enumerate(bits):
        level = vhigh if (bit ^ invert) else 0.0
        start = n * period + phase * quarter
        points += [(start, 0.0), (start + quarter, level), (start + 2 * quarter, level),
                   (start + 3 * quarter, 0.0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)
