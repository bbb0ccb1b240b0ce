"""Energy a voltage source delivers, integrated over whole clock cycles.

ngspice reports a voltage source's current flowing into its + terminal, so the power the source
delivers to the circuit is -v*i.  Integrating over whole cycles of a periodic supply counts the
charge a power clock gets back (recovered charge makes the integral smaller), and what is left is
what the circuit dissipated.
"""
from __future__ import annotations

import numpy as np


def delivered(t, v, i, t_start: float, t_stop: float) -> float:
    """Energy (J) delivered by a source with voltage v and ngspice current i between two instants."""
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    inside = (t > t_start) & (t < t_stop)
    # the window's end points by interpolation, so the window is exactly the cycles asked for
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    p = -np.concatenate(([np.interp(t_start, t, v) * np.interp(t_start, t, i)], v[inside] * i[inside],
                          [np.interp(t_stop, t, v) * np.interp(t_stop, t, i)]))
    return float(np.trapezoid(p, tt))


def per_cycle(t, v, i, period: float, first: int, last: int) -> float:
    """Mean energy per cycle (J) over the whole cycles first..last-1 (cycle n spans n*T..(n+1)*T)."""
    if last <= first:
        raise ValueError(f"no whole cycle between {first} and {last}")
    return delivered(t, v, i, first * period, last * period) / (last - first)
