"""Waveform arithmetic shared by the characterizer and the comparison bench:
linear interpolation, threshold crossings and trapezoidal integrals."""
from __future__ import annotations

from ..errors import ViafingerError


def crossings(t, v, level, lo_t, hi_t):
    """Times where v crosses `level` inside [lo_t, hi_t] (linear interpolation),
    each as (time, 'r' | 'f')."""
    out = []
    for n in range(1, len(t)):
        if t[n] < lo_t:
            continue
        if t[n - 1] > hi_t:
            break
        a, b = v[n - 1] - level, v[n] - level
        if (a < 0 <= b) or (a > 0 >= b):
            if a == b:
                continue
            out.append((t[n - 1] + (t[n] - t[n - 1]) * a / (a - b), "r" if b > a else "f"))
    return out


def last_crossing(t, v, level, lo_t, hi_t, rising: bool) -> float:
    """The last rising (or falling) crossing of `level` inside [lo_t, hi_t]."""
    want = "r" if rising else "f"
    hits = [x for x, d in crossings(t, v, level, lo_t, hi_t) if d == want]
    if not hits:
        raise ViafingerError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    return hits[-1]


def at(t, v, when):
    """Linear interpolation of v at time `when`."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def integral(t, y, a, b):
    """Trapezoidal integral of y over [a, b]."""
    s = 0.0
    for n in range(1, len(t)):
        t0, t1 = t[n - 1], t[n]
        if t1 <= a or t0 >= b:
            continue
        y0, y1 = y[n - 1], y[n]
        if t0 < a:
            y0 = y0 + (y1 - y0) * (a - t0) / (t1 - t0)
            t0 = a
        if t1 > b:
            y1 = y[n - 1] + (y1 - y[n - 1]) * (b - t[n - 1]) / (t[n] - t[n - 1])
            t1 = b
        s += 0.5 * (y0 + y1) * (t1 - t0)
    return s
