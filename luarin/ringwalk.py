# ==============================================================================
# ringwalk.py           Segment walks and frequency figures of the ring
# ==============================================================================
import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size < 2 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("t and v need at least two finite samples")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t is not strictly increasing")
    return t, v


# ---------------------------------------------------------------------------------------------- stimulus

def pwl(levels, starts, edge):
    """PWL text of a piecewise-constant level: levels[k] from starts[k], each change a ramp of edge seconds."""
    if len(levels) != len(starts) or not levels:
        raise ValueError("one start time for each level")
    pts = [(0.0, levels[0])]
    for t, x in zip(starts[1:], levels[1:]):
        if t <= pts[-1][0] + edge:
            raise ValueError(f"segment at {t:.4g} s starts inside the previous edge")
        if x != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + edge, x)]
    return "pwl(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")"


# ---------------------------------------------------------------------------------------------- edges

def rising_edges(t, v, level):
    """Rising crossings of level.

    Each crossing is solved on the cubic through the four samples around it; linear interpolation at a
    fixed 1 ps step leaves an error of a few fs that changes with the edge's phase on the time grid, as
    large as the 1e-5 of a trim step's accuracy. The first and last intervals fall back to linear.
    """
    t, v = _waveform(t, v)
    i = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    lin = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    inner = (i >= 1) & (i + 2 < v.size)
    j = i[inner]
    if j.size == 0:
        return lin
    h = (t[j + 1] - t[j])[:, None]
    x = (np.stack([t[j - 1], t[j], t[j + 1], t[j + 2]], axis=1) - t[j][:, None]) / h
    y = np.stack([v[j - 1], v[j], v[j + 1], v[j + 2]], axis=1)
    coef = np.linalg.solve(np.stack([x ** 3, x ** 2, x, np.ones_like(x)], axis=2), y[:, :, None])[:, :, 0]
    u = (lin[inner] - t[j]) / h[:, 0]
    for _ in range(8):
        p = ((coef[:, 0] * u + coef[:, 1]) * u + coef[:, 2]) * u + coef[:, 3] - level
        dp = (3 * coef[:, 0] * u + 2 * coef[:, 1]) * u + coef[:, 2]
        with np.errstate(divide="ignore", invalid="ignore"):
            u = u - p / dp
    good = np.isfinite(u) & (u >= 0) & (u <= 1)
    out = lin.copy()
    out[np.flatnonzero(inner)[good]] = t[j][good] + u[good] * h[good, 0]
    return out


def segment_window(edges, t0, t1, skip, cycles):
    """First and last edge of the whole cycles measured in segment (t0, t1].

    The first skip edges after t0 are dropped: the cycle the change falls in, then settling cycles.
    Fewer than cycles whole cycles left is an error.
    """
    e = np.asarray(edges, dtype=float)
    e = e[(e > t0) & (e <= t1)][skip:]
    if e.size - 1 < cycles:
        raise ValueError(f"segment {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns: {max(e.size - 1, 0)} whole cycles "
                         f"after {skip} skipped edges, need {cycles}")
    return e[0], e[-1], e.size - 1


def frequency(first, last, cycles):
    return cycles / (last - first)


def mean_over(t, x, first, last):
    """Mean of x(t) over [first, last], trapezoidal on the samples inside plus the ends interpolated."""
    t, x = _waveform(t, x)
    inside = (t > first) & (t < last)
    tt = np.concatenate([[first], t[inside], [last]])
    xx = np.concatenate([[np.interp(first, t, x)], x[inside], [np.interp(last, t, x)]])
    return float(np.sum((xx[1:] + xx[:-1]) * np.diff(tt)) / 2 / (last - first))


# ---------------------------------------------------------------------------------------------- figures

def overlap_pct(f_low, f_high):
    """Overlap of each adjacent band pair inside the window, as % of the narrower band's span.

    Bands b and b+1 overlap by f_high[b] - f_low[b+1]. Needs at least two bands, each with f_high > f_low.
    """
    lo = np.asarray(f_low, dtype=float)
    hi = np.asarray(f_high, dtype=float)
    if lo.ndim != 1 or lo.shape != hi.shape or lo.size < 2:
        raise ValueError("f_low and f_high must be 1-D, equal length, at least two bands")
    span = hi - lo
    if not np.all(span > 0):
        raise ValueError("a band whose frequency does not rise across the window")
    return (hi[:-1] - lo[1:]) / np.minimum(span[:-1], span[1:]) * 100


def steps_pct(f):
    """Change of f from each code to the next, as % of the lower code's frequency."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(f > 0):
        raise ValueError("f must hold at least two positive frequencies")
    return np.diff(f) / f[:-1] * 100


def trim_curve(current, measured):
    """Frequency at every trim code from its bias current, through the ring's measured f(I).

    current: the ring's starving current at each code (DC). measured: {code: frequency} from transients,
    three codes or more spread over the range; f(I) is the quadratic through them (least squares if more).
    """
    current = np.asarray(current, dtype=float)
    codes = sorted(measured)
    if len(codes) < 3:
        raise ValueError("f(I) needs transients at three codes or more")
    i = current[codes]
    if np.ptp(i) <= 0:
        raise ValueError("the measured codes do not span a current range")
    scale = np.ptp(i)
    fit = np.polyfit((i - i.mean()) / scale, [measured[c] for c in codes], 2)
    return np.polyval(fit, (current - i.mean()) / scale)


def kvco(f_minus, f_plus, dv):
    """Central-difference tuning gain, Hz/V, from f at vctrl - dv and + dv."""
    if dv <= 0:
        raise ValueError("dv must be positive")
    return (np.asarray(f_plus, dtype=float) - np.asarray(f_minus, dtype=float)) / (2 * dv)


def spread(x):
    """Largest over smallest of positive values."""
    x = np.asarray(x, dtype=float).ravel()
    if x.size == 0 or not np.all(x > 0):
        raise ValueError("spread needs positive values")
    return float(x.max() / x.min())
