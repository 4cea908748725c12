"""Measurements on ngspice waveforms and edge lists: crossings, periods, duty, loop errors, lock and spur.

Times are in seconds and voltages in volts throughout. Edge lists are 1-D arrays of strictly increasing
times, as crossings() returns them.

Every function checks its inputs first and raises ValueError, with a message naming the input, on a
missing, empty or garbled one: None, an empty array, arrays of unequal length, NaN or infinite values,
time (or an edge list) not strictly increasing, or too few edges for what is asked. On such input it raises
and does nothing else; it never returns a partial answer.

The lock criterion and the spur follow the architecture (sections Benches and figures, and Loop):
locked when, over the last 16 reference cycles, every reference period holds exactly N output rising edges,
|e_k| <= 10 ps and vctrl moves less than 2 mV; a sawtooth of jump dt once a reference cycle puts the
reference spur at about 20*log10(f_out*dt) dBc.
"""
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np

# The architecture's lock criterion (section Benches and figures). Fixed here, not parameters.
LOCK_EK_MAX_S = 10e-12        # |e_k| <= 10 ps in every cycle of the window
LOCK_VCTRL_SPAN_V = 2e-3      # vctrl max - min < 2 mV over the window
# spur_dbc() returns this when the phase sequence has no component at the reference rate.
SPUR_FLOOR_DBC = -200.0

EDGES = ("rise", "fall", "both")


# ---------------------------------------------------------------------------------------------- checks

def _array(x, name, min_len=1):
    """x as a 1-D float array with at least min_len finite values; ValueError otherwise."""
    if x is None:
        raise ValueError(f"{name} is missing (None)")
    if isinstance(x, (str, bytes)):
        raise ValueError(f"{name} must be an array of numbers, not a string")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not an array of numbers: {exc}") from None
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array (got {a.ndim}-D)")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if a.size < min_len:
        raise ValueError(f"{name} has {a.size} values; at least {min_len} are needed")
    return a


def _increasing(a, name):
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise ValueError(f"{name} is not strictly increasing")
    return a


def _edges(x, name, min_len=1):
    """An edge list: 1-D, finite, strictly increasing, at least min_len edges."""
    return _increasing(_array(x, name, min_len), name)


def _waveform(t, v):
    t = _increasing(_array(t, "t", 2), "t")
    v = _array(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t and v have unequal lengths ({t.size} and {v.size})")
    return t, v


def _real(x, name):
    if x is None:
        raise ValueError(f"{name} is missing (None)")
    if isinstance(x, bool) or not isinstance(x, (Real, np.floating, np.integer)):
        raise ValueError(f"{name} must be a real number (got {type(x).__name__})")
    x = float(x)
    if not np.isfinite(x):
        raise ValueError(f"{name} must be finite (got {x})")
    return x


def _count(x, name, minimum=1):
    if isinstance(x, bool) or not isinstance(x, (Integral, np.integer)):
        raise ValueError(f"{name} must be an integer (got {x!r})")
    x = int(x)
    if x < minimum:
        raise ValueError(f"{name} must be >= {minimum} (got {x})")
    return x


# ---------------------------------------------------------------------------------------- waveforms

def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated between samples.

    edge: "rise" (v goes from below level to level or above), "fall" (from level or above to below),
    or "both" (all of them, in time order). A sample exactly at level counts as above, so a waveform that
    touches level and turns back gives no crossing. Returns a float array, empty when v never crosses.
    """
    t, v = _waveform(t, v)
    level = _real(level, "level")
    if not isinstance(edge, str) or edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES} (got {edge!r})")
    above = v >= level
    i = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        i = i[~above[i]]
    elif edge == "fall":
        i = i[above[i]]
    # v[i] and v[i+1] lie on opposite sides of level, so the slope is never zero here
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def periods(edges):
    """Successive differences of an edge list (at least two edges)."""
    return np.diff(_edges(edges, "edges", 2))


def duty(t, v, level, t_from, t_to):
    """High-time fraction of v over the whole periods inside [t_from, t_to].

    Periods run rising edge to rising edge (crossings of level); the first and last rising edges inside the
    window bound them, so at least two rising edges must lie in it. Returns the summed time v spends at or
    above level within those periods over their summed length, a fraction (0.5 for a 50 % clock).
    """
    t, v = _waveform(t, v)
    t_from = _real(t_from, "t_from")
    t_to = _real(t_to, "t_to")
    if not t_to > t_from:
        raise ValueError(f"t_to ({t_to}) must be after t_from ({t_from})")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window [{t_from}, {t_to}] is not inside the waveform [{t[0]}, {t[-1]}]")
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    rise = rise[(rise >= t_from) & (rise <= t_to)]
    if rise.size < 2:
        raise ValueError(f"{rise.size} rising edge(s) in [{t_from}, {t_to}]; a whole period needs 2")
    # each period [r_k, r_k+1) holds exactly one fall: the first fall after r_k
    j = np.searchsorted(fall, rise[:-1], side="right")
    high = fall[j] - rise[:-1]
    return float(np.sum(high) / (rise[-1] - rise[0]))


# ------------------------------------------------------------------------------------- loop errors

def _nearest(edges, targets):
    """Index into edges of the edge nearest each target; a tie goes to the earlier edge."""
    j = np.searchsorted(edges, targets)
    lo = np.clip(j - 1, 0, edges.size - 1)
    hi = np.clip(j, 0, edges.size - 1)
    return np.where(np.abs(edges[hi] - targets) < np.abs(targets - edges[lo]), hi, lo)


def edge_errors(ref_edges, fb_edges):
    """PFD input error e_k for each reference rising edge, in s.

    e_k = (nearest fb rising edge) - ref_k, so e_k > 0 when fb is late. Takes the rising edges of the
    PFD's inputs refg and fbg. A tie between an early and a late fb edge goes to the early one. Returns one
    value per reference edge.
    """
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    return fb[_nearest(fb, ref)] - ref


def counts_per_ref(out_rise, ref_edges, offset=0.0):
    """Number of output rising edges in each reference period [ref_k, ref_k+1) + offset; len(ref_edges) - 1
    values.

    offset moves every boundary by the same time. An output edge that sits at the reference edge moves across
    it as the phase settles, and one period then counts N + 1 with no period counting N - 1; a boundary half
    an output period from the rising edges (offset from the injection path's delay) keeps every edge inside
    its period.
    """
    out = _edges(out_rise, "out_rise")
    ref = _edges(ref_edges, "ref_edges", 2)
    offset = _real(offset, "offset")
    idx = np.searchsorted(out, ref + offset, side="left")
    return np.diff(idx)


def injected_edges(out_rise, ref_edges, delay=None):
    """The injected output rising edge of each reference cycle.

    d is the median, over the reference edges, of the delay from ref_k to the first output rising edge
    after it; the injected edge of cycle k is the output rising edge nearest ref_k + d. This finds the
    injected edge when the delay from a reference edge to it is under one output period; a bench whose
    output lags more than that passes its own delay (s) instead, and the median is not used. Reference
    edges at the record's tail are left out: those with no output rising edge after them, and those whose
    ref_k + d lies more than half an output period past the last output edge. The result is aligned with
    ref_edges[:len(result)]. A reference edge whose ref_k + d lies more than half an output period ahead of
    the first output edge has no injected edge in the record, and two reference edges that name the same
    output edge mean a wrong delay or a garbled record: both raise ValueError.
    """
    out = _edges(out_rise, "out_rise")
    ref = _edges(ref_edges, "ref_edges")
    ref = ref[ref < out[-1]]
    if ref.size == 0:
        raise ValueError("no output rising edge follows any reference edge")
    if delay is None:
        first_after = out[np.searchsorted(out, ref, side="right")]
        d = float(np.median(first_after - ref))
    else:
        d = _real(delay, "delay")
    # past the last output edge by more than half a period, ref_k + d has no edge of its own
    half = 0.5 * float(np.median(np.diff(out))) if out.size > 1 else 0.0
    if np.any(ref + d < out[0] - half):
        raise ValueError("a reference edge lies ahead of the first output edge: its injected edge is not "
                         "in the record")
    ref = ref[ref + d <= out[-1] + half]
    if ref.size == 0:
        raise ValueError("no reference edge has its injected output edge inside the record")
    inj = out[_nearest(out, ref + d)]
    if np.any(np.diff(inj) <= 0):
        raise ValueError("two reference edges name the same output edge")
    return inj


def phase_error(out_rise, ref_edges, n, delay=None):
    """Output-referred static phase error per reference cycle, in s.

    For each injected edge (injected_edges(), with its optional delay) that has an output rising edge
    before it: the period of the cycle that ends on the injected edge minus T_ref/N, where T_ref is the
    mean period of ref_edges. It is positive when the injected cycle is long. The bench reports |mean|
    over the locked cycles.
    """
    out = _edges(out_rise, "out_rise", 2)
    ref = _edges(ref_edges, "ref_edges", 2)
    n = _count(n, "n")
    t_ref = (ref[-1] - ref[0]) / (ref.size - 1)
    inj = injected_edges(out, ref, delay)
    k = np.searchsorted(out, inj)            # index of each injected edge in out
    k = k[k > 0]
    if k.size == 0:
        raise ValueError("no injected edge has an output rising edge before it")
    return (out[k] - out[k - 1]) - t_ref / n


def spur_dbc(out_rise, n):
    """Reference spur of the output in dBc, from its rising edges.

    Uses the first M edges, M the largest whole multiple of N (at least 2N edges are needed). Fits
    t_i = a + b*i, takes the phase phi_i = 2*pi*(t_i - a - b*i)/b and its DFT component at 1/N cycles per
    edge, phi_p = (2/M)*|sum phi_i*exp(-j*2*pi*i/N)|; the spur is 20*log10(phi_p/2) dBc (narrow-band
    phase modulation: each sideband carries phi_p/2). A sawtooth of jump dt once a reference cycle gives
    about 20*log10(f_out*dt). The straight-line fit over a finite record tilts a little with the
    modulation and leaks into the bin: under 0.1 dB from 10 reference cycles on, less with more.
    With no modulation at the reference rate (phi_p/2 below 1e-10, i.e. under SPUR_FLOOR_DBC) it returns
    the floor SPUR_FLOOR_DBC = -200 dBc instead of minus infinity.
    """
    out = _edges(out_rise, "out_rise")
    n = _count(n, "n", 2)
    m = (out.size // n) * n
    if m < 2 * n:
        raise ValueError(f"{out.size} output edges; the spur needs at least 2N = {2 * n}")
    i = np.arange(m, dtype=float)
    x = out[:m] - out[0]                     # offset for a well-conditioned fit
    ic = i - i.mean()
    b = float(np.dot(ic, x - x.mean()) / np.dot(ic, ic))
    a = float(x.mean() - b * i.mean())
    if not b > 0:
        raise ValueError("output edges give a non-positive period")
    phi = 2 * np.pi * (x - a - b * i) / b
    phi_p = 2.0 / m * abs(np.sum(phi * np.exp(-2j * np.pi * i / n)))
    floor = 10 ** (SPUR_FLOOR_DBC / 20)
    if phi_p / 2 <= floor:
        return SPUR_FLOOR_DBC
    return float(20 * np.log10(phi_p / 2))


# -------------------------------------------------------------------------------------------- lock

@dataclass
class LockStatus:
    """Result of lock_status(); times in s, voltages in V.

    locked: the criterion holds over the last `window` reference cycles.
    worst_ek: largest |e_k| in that window. vctrl_span: vctrl max - min over it.
    count_errors: cycles in it whose output rising-edge count is not N.
    first_locked_cycle: first cycle index (into counts) from which every later window meets the criterion,
    or None; first_locked_time: the reference edge that starts that cycle, or None.
    """
    locked: bool
    worst_ek: float
    vctrl_span: float
    count_errors: int
    first_locked_cycle: object = None
    first_locked_time: object = None


def lock_status(ref_edges, e_k, vctrl_at_ref, counts, n, window=16):
    """The architecture's lock criterion (section Benches and figures) over reference cycles.

    Inputs: K reference edges; e_k and vctrl_at_ref, one value per reference edge (K each); counts, the
    output rising edges in each reference period [ref_k, ref_k+1) (K - 1 values, counts_per_ref()).
    Cycle k runs from ref_k to ref_k+1; a window of W cycles starting at cycle j holds counts[j..j+W-1],
    the errors e_k at the edges that close its cycles (j+1..j+W) and vctrl at every edge it touches
    (j..j+W). It meets the criterion when every count equals N, every |e_k| <= 10 ps and vctrl's
    max - min < 2 mV. Needs at least W cycles. Returns a LockStatus for the last window.
    """
    ref = _edges(ref_edges, "ref_edges", 2)
    e = _array(e_k, "e_k")
    vc = _array(vctrl_at_ref, "vctrl_at_ref")
    c = _array(counts, "counts")
    n = _count(n, "n")
    w = _count(window, "window")
    if e.size != ref.size or vc.size != ref.size:
        raise ValueError(f"e_k ({e.size}) and vctrl_at_ref ({vc.size}) need one value per reference edge "
                         f"({ref.size})")
    if c.size != ref.size - 1:
        raise ValueError(f"counts has {c.size} values; {ref.size - 1} reference periods need one each")
    if not np.all(c == np.round(c)) or np.any(c < 0):
        raise ValueError("counts must be whole non-negative numbers")
    cycles = c.size
    if cycles < w:
        raise ValueError(f"{cycles} reference cycles; the criterion needs {w}")
    starts = np.arange(cycles - w + 1)
    ok = np.empty(starts.size, dtype=bool)
    for j in starts:
        ok[j] = (np.all(c[j:j + w] == n) and np.max(np.abs(e[j + 1:j + w + 1])) <= LOCK_EK_MAX_S
                 and np.ptp(vc[j:j + w + 1]) < LOCK_VCTRL_SPAN_V)
    j = starts[-1]
    first = None
    if ok[-1]:
        bad = np.flatnonzero(~ok)
        first = int(bad[-1] + 1) if bad.size else 0
    return LockStatus(locked=bool(ok[-1]),
                      worst_ek=float(np.max(np.abs(e[j + 1:j + w + 1]))),
                      vctrl_span=float(np.ptp(vc[j:j + w + 1])),
                      count_errors=int(np.sum(c[j:j + w] != n)),
                      first_locked_cycle=first,
                      first_locked_time=None if first is None else float(ref[first]))


def settle_index(e_k, tol):
    """First index from which |e_k| stays <= tol to the end, or None when the last value exceeds tol."""
    e = _array(e_k, "e_k")
    tol = _real(tol, "tol")
    if not tol > 0:
        raise ValueError(f"tol must be positive (got {tol})")
    bad = np.flatnonzero(np.abs(e) > tol)
    if bad.size == 0:
        return 0
    if bad[-1] == e.size - 1:
        return None
    return int(bad[-1] + 1)


# ------------------------------------------------------------------------------------- loop dynamics

@dataclass
class LoopFit:
    """Result of loop_gains(); e_inf and residual_rms in s."""
    g_c: float
    g_p: float
    e_inf: float
    residual_rms: float
    equations: int


LOOP_FIT_MIN_EQUATIONS = 6


def loop_gains(e_k, phase_k=None, offset=False):
    """Least-squares fit of the MDLL's correction per reference cycle to a series of PFD errors e_k (s).

    e[k] is fbg minus refg at compared reference edge k. phase_k[k] is the part of e[k] that the reference
    itself puts in (s; None: zero, plain settling): a reference moved later by phi from edge m on lengthens
    the interval that ends at edge m, so phase_k[m] = -phi and the rest are zero. The ring's own error is
    d[k] = e[k] - phase_k[k], and the fitted recursion is
        d[k+1] = d[k] - g_c*(e[k] - e_inf) - g_p*(e[k] - e[k-1]);
    for plain settling e[k+1] = (1 - g_c - g_p)*e[k] + g_p*e[k-1]. g_c is the share of an error that the
    integrated charge removes for good; g_p a correction that acts once, in the cycle after the error, and is
    taken back in the next (g_p > 0 makes the series alternate). e_inf, the static error, is fitted only with
    offset=True (else 0). Equations run over k = 1 .. len(e_k) - 2; at least LOOP_FIT_MIN_EQUATIONS. A series
    with a single decaying mode and no phase shift cannot tell g_c from g_p and is refused.
    """
    e = _array(e_k, "e_k", 3)
    if phase_k is None:
        p = np.zeros_like(e)
    else:
        p = _array(phase_k, "phase_k")
        if p.size != e.size:
            raise ValueError(f"phase_k has {p.size} values for {e.size} errors")
    d = e - p
    rows = e.size - 2
    if rows < LOOP_FIT_MIN_EQUATIONS:
        raise ValueError(f"e_k gives {rows} equations; the fit needs at least {LOOP_FIT_MIN_EQUATIONS}")
    scale = float(np.max(np.abs(e)))
    if not scale > 0:
        raise ValueError("e_k is zero throughout: no settling to fit")
    prev, now = e[:-2], e[1:-1]
    cols = [-now / scale, -(now - prev) / scale]
    if offset:
        cols.append(np.ones(rows))
    a = np.column_stack(cols)
    b = (d[2:] - d[1:-1]) / scale
    sv = np.linalg.svd(a / np.linalg.norm(a, axis=0), compute_uv=False)   # columns at unit length: collinearity alone
    if sv[-1] < 1e-3 * sv[0]:
        raise ValueError("e_k cannot separate g_c from g_p: one decaying mode and no phase shift, "
                         "or a constant series")
    x, *_ = np.linalg.lstsq(a, b, rcond=None)
    g_c, g_p = float(x[0]), float(x[1])
    e_inf = 0.0
    if offset:
        if g_c == 0:
            raise ValueError("fitted g_c is zero: the series shows no correction")
        e_inf = float(x[2]) * scale / g_c
    resid = (a @ x - b) * scale
    return LoopFit(g_c=g_c, g_p=g_p, e_inf=e_inf, residual_rms=float(np.sqrt(np.mean(resid ** 2))),
                   equations=rows)


def step_agreement(e_ref, e_cmp, step, length):
    """Largest difference of two e_k series over a step's settling, as a share of the first one's peak, %.

    Each series is taken less its own value at the edge before the step (index step - 1), so that two static
    errors do not count; both run over edges step .. step + length - 1, the peak being the largest |change|
    of e_ref there.
    """
    a = _array(e_ref, "e_ref")
    b = _array(e_cmp, "e_cmp")
    step = _count(step, "step")
    length = _count(length, "length")
    if a.size != b.size:
        raise ValueError(f"e_ref has {a.size} values, e_cmp {b.size}")
    if step + length > a.size:
        raise ValueError(f"edges {step} .. {step + length - 1} run past the {a.size} values")
    da = a[step:step + length] - a[step - 1]
    db = b[step:step + length] - b[step - 1]
    peak = float(np.max(np.abs(da)))
    if not peak > 0:
        raise ValueError("e_ref does not move over the step: no response to compare")
    return 100.0 * float(np.max(np.abs(da - db))) / peak
