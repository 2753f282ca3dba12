"""Waveform measurements on sampled data (times in s): level crossings, values, integrals."""
import numpy as np

from zucas.compare import CompareError


def _arrays(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise CompareError("a waveform needs two or more samples, times and values alike")
    return t, v


def crossing(t, v, level, rising, t_from, t_to=None):
    """Time of the first crossing of `level` in the given direction at or after t_from (and at
    or before t_to), by linear interpolation between samples. None found: CompareError."""
    t, v = _arrays(t, v)
    a, b = v[:-1], v[1:]
    if rising:
        hit = (a < level) & (b >= level)
    else:
        hit = (a > level) & (b <= level)
    hit &= t[1:] >= t_from
    if t_to is not None:
        hit &= t[:-1] <= t_to
    for k in np.nonzero(hit)[0]:
        tc = t[k] + (level - a[k]) * (t[k + 1] - t[k]) / (b[k] - a[k])
        if tc >= t_from and (t_to is None or tc <= t_to):
            return float(tc)
    where = f"in [{t_from:.4g}, {t_to:.4g}] s" if t_to is not None else f"after {t_from:.4g} s"
    raise CompareError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V {where}")


def value_at(t, v, at):
    t, v = _arrays(t, v)
    if not t[0] <= at <= t[-1]:
        raise CompareError(f"time {at:.4g} s outside the waveform ({t[0]:.4g}..{t[-1]:.4g} s)")
    return float(np.interp(at, t, v))


def integral(t, y, a, b):
    """Trapezoidal integral of y dt over [a, b] (the samples inside, and y interpolated at a and b)."""
    t, y = _arrays(t, y)
    if not (t[0] <= a < b <= t[-1]):
        raise CompareError(f"integral over [{a:.4g}, {b:.4g}] s outside the waveform "
                           f"({t[0]:.4g}..{t[-1]:.4g} s)")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))
