"""The loop design as equations: MDLL mode (discrete, per reference cycle) and PLL mode (type II, third order).

MDLL mode (inj_en = 1; architecture, section Loop). Each reference edge replaces the ring's N-th edge, so
the PFD sees the error accumulated over N ring cycles, e_k (s, positive when the ring's edge is late):

    e_k+1 = (1 - G_C - G_R)*e_k + G_R*e_k-1
    G_C = N*I_cp*K_T / C_tot,   K_T = K_VCO / f_out**2   (K_VCO in Hz/V, K_T in s/V)
    G_R = N*I_cp*K_T*R*(C1/C_tot)**2 / T_ref             (zero when R is bypassed, as in this design)

With u_k the ring's duration of N cycles and p_k the reference period, e_k+1 = u_k - p_k and
u_k = u_k-1 - G_C*e_k - G_R*(e_k - e_k-1), so the ring follows the reference through

    H(z) = z^-1*((G_C + G_R) - G_R*z^-1) / (1 - (1 - G_C - G_R)*z^-1 - G_R*z^-2),   H(1) = 1,

the response from reference phase to the ring's (output) phase. The -3 dB bandwidth comes from |H| on the
unit circle, never from G*f_ref/2pi: for e_k+1 = (1 - G)*e_k at f_ref = 250 MHz it is 11.5 MHz at G = 0.25
and 24.5 MHz at G = 0.45.

PLL mode (inj_en = 0): the ring free-runs; PFD, pump and the filter R in series with C1, C2 across:

    Z(s) = (1 + s*R*C1) / (s*C_tot*(1 + s*R*C1*C2/C_tot)),   C_tot = C1 + C2
    L(s) = (I_cp/2pi) * Z(s) * (2pi*K_VCO/s) / N = I_cp*K_VCO*Z(s) / (N*s)   (K_VCO in Hz/V)

The PFD gives I_cp/2pi per radian and the ring 2pi*K_VCO rad/s per volt; the two 2pi cancel. This keeps the
architecture's identity G_C = (omega_n/f_ref)**2 with omega_n**2 = I_cp*K_VCO/(N*C_tot).

Design (design()): C_tot sets G_C = g_target with the MDLL-mode pump current. For the PLL mode, with
b = C_tot/C2, the phase margin peaks at the crossover omega_c = sqrt(b)/(R*C1), where
PM = atan(sqrt(b)) - atan(1/sqrt(b)), i.e. sqrt(b) = tan(PM) + sec(PM); there
|L| = I_pll*K_VCO*sqrt(b)/(N*C_tot*omega_c**2) = 1 fixes the PLL-mode pump current I_pll = k_pll*I_cp.

Run `python3 -m luarin.loopdesign --kvco HZ_PER_V --fout HZ --n N` for the design and both modes' figures at
N = 14 and 18, and `python3 -m luarin.loopdesign --settle CORNERS.csv` for PLL mode's settling at measured
corner values (doc/pll_corners.csv).
"""
import argparse
import math
import sys
from pathlib import Path
from dataclasses import dataclass
from numbers import Real

import numpy as np

F_REF = 250e6
PM_MIN_DEG = 50.0             # the architecture's PLL-mode phase margin floor


def _pos(x, name, allow_zero=False):
    if x is None or isinstance(x, bool) or not isinstance(x, (Real, np.floating, np.integer)):
        raise ValueError(f"{name} must be a real number (got {x!r})")
    x = float(x)
    if not math.isfinite(x) or x < 0 or (x == 0 and not allow_zero):
        raise ValueError(f"{name} must be {'non-negative' if allow_zero else 'positive'} and finite (got {x})")
    return x


# --------------------------------------------------------------------------------------------- MDLL

def k_t(kvco_hz_per_v, f_out):
    """K_T = K_VCO/f_out**2: the change of the ring period per volt of vctrl (s/V, magnitude)."""
    return _pos(kvco_hz_per_v, "kvco_hz_per_v") / _pos(f_out, "f_out") ** 2


def mdll_gains(n, icp, kvco_hz_per_v, f_out, c1, c2, r=0.0, f_ref=F_REF, r_bypassed=True):
    """(G_C, G_R) of the MDLL mode. G_R = 0 when R is bypassed (r_bypassed, the design's MDLL mode)."""
    n = _pos(n, "n")
    icp = _pos(icp, "icp")
    c1 = _pos(c1, "c1", allow_zero=True)
    c2 = _pos(c2, "c2", allow_zero=True)
    r = _pos(r, "r", allow_zero=True)
    f_ref = _pos(f_ref, "f_ref")
    c_tot = c1 + c2
    if c_tot <= 0:
        raise ValueError("c1 + c2 must be positive")
    kt = k_t(kvco_hz_per_v, f_out)
    g_c = n * icp * kt / c_tot
    g_r = 0.0 if r_bypassed else n * icp * kt * r * (c1 / c_tot) ** 2 * f_ref
    return g_c, g_r


def mdll_roots(g_c, g_r=0.0):
    """Roots of z**2 - (1 - G_C - G_R)*z - G_R (one root, 1 - G_C, when G_R = 0)."""
    g_c = _pos(g_c, "g_c")
    g_r = _pos(g_r, "g_r", allow_zero=True)
    if g_r == 0:
        return np.array([1.0 - g_c], dtype=complex)
    return np.roots([1.0, -(1.0 - g_c - g_r), -g_r]).astype(complex)


def mdll_stable(g_c, g_r=0.0):
    """True when every root of the error recursion lies strictly inside the unit circle."""
    return bool(np.max(np.abs(mdll_roots(g_c, g_r))) < 1.0)


def mdll_response(g_c, g_r, f, f_ref=F_REF):
    """H(e^{j*2pi*f/f_ref}): reference phase to output phase, complex, at frequencies f (Hz)."""
    g_c = _pos(g_c, "g_c")
    g_r = _pos(g_r, "g_r", allow_zero=True)
    f_ref = _pos(f_ref, "f_ref")
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / f_ref)        # z^-1
    return zi * ((g_c + g_r) - g_r * zi) / (1.0 - (1.0 - g_c - g_r) * zi - g_r * zi ** 2)


def mdll_bw_hz(g_c, g_r=0.0, f_ref=F_REF):
    """Closed-loop -3 dB frequency (Hz) of H: the first frequency where |H| falls to 1/sqrt(2).

    Returns None for an unstable loop, or when |H| stays above -3 dB up to f_ref/2.
    """
    if not mdll_stable(g_c, g_r):
        return None
    f_ref = _pos(f_ref, "f_ref")
    f = np.linspace(0.0, f_ref / 2, 4001)
    mag2 = np.abs(mdll_response(g_c, g_r, f, f_ref)) ** 2 - 0.5
    below = np.flatnonzero(mag2 <= 0)
    if below.size == 0:
        return None
    hi = f[below[0]]
    lo = f[below[0] - 1]
    for _ in range(60):                       # bisection on |H|**2 = 1/2
        mid = 0.5 * (lo + hi)
        if abs(mdll_response(g_c, g_r, mid, f_ref)) ** 2 - 0.5 > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def _signed(x, name):
    if x is None or isinstance(x, bool) or not isinstance(x, (Real, np.floating, np.integer)):
        raise ValueError(f"{name} must be a real number (got {x!r})")
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite (got {x})")
    return x


def fit_bw_hz(g_c, g_p, f_ref=F_REF):
    """-3 dB frequency (Hz) of the recursion fitted to a transistor loop, e[k+1] = (1 - g_c - g_p)*e[k] +
    g_p*e[k-1], with g_p of either sign (a one-cycle kick that is taken back, or one that adds).

    H is mdll_response's with G_R = g_p. Returns None for an unstable fit, or when |H| stays above -3 dB up to
    f_ref/2 (a peaked loop).
    """
    g_c = _pos(g_c, "g_c")
    g_p = _signed(g_p, "g_p")
    f_ref = _pos(f_ref, "f_ref")
    if np.max(np.abs(np.roots([1.0, -(1.0 - g_c - g_p), -g_p]))) >= 1.0:
        return None

    def mag2(f):
        zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / f_ref)
        h = zi * (g_c + g_p - g_p * zi) / (1.0 - (1.0 - g_c - g_p) * zi - g_p * zi ** 2)
        return np.abs(h) ** 2 - 0.5

    f = np.linspace(0.0, f_ref / 2, 4001)
    below = np.flatnonzero(mag2(f) <= 0)
    if below.size == 0:
        return None
    lo, hi = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if mag2(mid) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------------------------------------- PLL

def pll_loop_gain(f, icp, kvco_hz_per_v, n, r, c1, c2):
    """L(j*2pi*f) = I_cp*K_VCO*Z/(N*s) of the PLL mode, complex, at frequencies f (Hz)."""
    icp = _pos(icp, "icp")
    kvco = _pos(kvco_hz_per_v, "kvco_hz_per_v")
    n = _pos(n, "n")
    r = _pos(r, "r", allow_zero=True)
    c1 = _pos(c1, "c1")
    c2 = _pos(c2, "c2", allow_zero=True)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_tot = c1 + c2
    z = (1 + s * r * c1) / (s * c_tot * (1 + s * r * c1 * c2 / c_tot))
    return icp * kvco * z / (n * s)


def pll_crossover_hz(icp, kvco_hz_per_v, n, r, c1, c2):
    """Frequency (Hz) where |L| = 1. |L| falls monotonically (-40, -20, -40 dB/decade), so it is unique."""
    lo, hi = 1.0, 1e12
    if not (abs(pll_loop_gain(lo, icp, kvco_hz_per_v, n, r, c1, c2)) > 1
            and abs(pll_loop_gain(hi, icp, kvco_hz_per_v, n, r, c1, c2)) < 1):
        raise ValueError("the loop gain does not cross 1 between 1 Hz and 1 THz")
    for _ in range(200):                      # bisection in log f
        mid = math.sqrt(lo * hi)
        if abs(pll_loop_gain(mid, icp, kvco_hz_per_v, n, r, c1, c2)) > 1:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-12:
            break
    return math.sqrt(lo * hi)


def pll_phase_margin_deg(icp, kvco_hz_per_v, n, r, c1, c2):
    """180 deg + the phase of L at crossover: atan(w*R*C1) - atan(w*R*C1*C2/C_tot), in degrees."""
    fc = pll_crossover_hz(icp, kvco_hz_per_v, n, r, c1, c2)
    w = 2 * math.pi * fc
    c_tot = c1 + c2
    return math.degrees(math.atan(w * r * c1) - math.atan(w * r * c1 * c2 / c_tot))


# ---------------------------------------------------------------------------------------- PLL settling

@dataclass
class Settling:
    """PLL mode from a frequency offset: timing error at the PFD each reference cycle and what it reached."""
    e: np.ndarray                # e_k, s (fb edge minus ref edge: positive while the ring is slow)
    v: np.ndarray                # vctrl less its start value, V, at each reference edge
    cycles: int | None           # first k from which |e| stays within e_max (None: never, or a slip)
    peak: float                  # largest |e|, s
    slipped: bool                # |e| reached a reference period: the tristate PFD slips a cycle


def pll_settle(icp, kvco_hz_per_v, n, r, c1, c2, offset, e_max=40e-12, cycles=96, f_ref=F_REF):
    """PLL mode (inj_en = 0) from a fractional frequency offset of the free-running ring (positive: fast).

    Each reference cycle the pump puts Q = I_cp*e_k on vctrl (the node of C2), which is a short pulse against
    the filter's time constants. Between charges C2 and C1 share it through R with
    tau = R*C1*C2/C_tot, so vctrl moves as v_c + (C1/C_tot)*d*exp(-t/tau) (v_c the shared level, d the
    difference across R), and the ring's timing error follows its frequency:

        e_k+1 = e_k - T_ref*offset - (K_VCO/f_out) * integral of vctrl over the cycle.

    Runs 4*cycles cycles; cycles (the result) counts from the start to the last cycle outside e_max.
    """
    icp = _pos(icp, "icp")
    kvco = _pos(kvco_hz_per_v, "kvco_hz_per_v")
    n = _pos(n, "n")
    r = _pos(r, "r")
    c1 = _pos(c1, "c1")
    c2 = _pos(c2, "c2")
    offset = _signed(offset, "offset")
    e_max = _pos(e_max, "e_max")
    f_ref = _pos(f_ref, "f_ref")
    t = 1.0 / f_ref
    f_out = n * f_ref
    ct = c1 + c2
    tau = r * c1 * c2 / ct
    decay = math.exp(-t / tau)
    steps = 4 * int(_pos(cycles, "cycles"))
    e = np.zeros(steps + 1)
    v = np.zeros(steps + 1)
    v1 = v2 = 0.0
    slipped = False
    for k in range(steps):
        v2 += icp * e[k] / c2
        vc = (c1 * v1 + c2 * v2) / ct
        d = v2 - v1
        integral = vc * t + (c1 / ct) * d * tau * (1.0 - decay)
        v2 = vc + (c1 / ct) * d * decay
        v1 = vc - (c2 / ct) * d * decay
        e[k + 1] = e[k] - t * offset - kvco / f_out * integral
        v[k + 1] = v2
        if abs(e[k + 1]) >= t:
            slipped = True
            e, v = e[:k + 2], v[:k + 2]
            break
    outside = np.flatnonzero(np.abs(e) > e_max)
    settled = None
    if not slipped:
        last = int(outside[-1]) + 1 if outside.size else 0
        settled = last if last < steps - cycles else None
    return Settling(e=e, v=v, cycles=settled, peak=float(np.max(np.abs(e))), slipped=slipped)


# ------------------------------------------------------------------------------------------- design

@dataclass
class Design:
    """Filter and pump values (SI units) and the design point they were made at."""
    c_tot: float
    c1: float
    c2: float
    r: float
    icp_mdll: float
    k_pll: float                 # PLL-mode pump current / MDLL-mode pump current
    kvco_hz_per_v: float
    f_out: float
    n: int
    f_ref: float

    @property
    def icp_pll(self):
        return self.k_pll * self.icp_mdll


def design(kvco_hz_per_v, f_out, n, f_ref=F_REF, icp_mdll=50e-6, g_target=0.2, pll_crossover_hz=7e6,
           pm_deg=60.0, k_pll=None):
    """Filter and pump scale for both modes at one design point.

    C_tot gives G_C = g_target in MDLL mode (R bypassed). For the PLL mode the split C1/C2 and R put the
    peak of the phase margin at pll_crossover_hz. With k_pll None, the margin is pm_deg and the PLL-mode
    pump current (k_pll*icp_mdll) follows from |L| = 1 there; with k_pll given, that current is fixed, the
    crossover fixes b = C_tot/C2, and a margin below pm_deg raises ValueError. pm_deg must be >= 50.
    """
    kvco = _pos(kvco_hz_per_v, "kvco_hz_per_v")
    f_out = _pos(f_out, "f_out")
    n_i = int(_pos(n, "n"))
    if n_i != n:
        raise ValueError(f"n must be a whole number (got {n})")
    f_ref = _pos(f_ref, "f_ref")
    icp = _pos(icp_mdll, "icp_mdll")
    g = _pos(g_target, "g_target")
    wc = 2 * math.pi * _pos(pll_crossover_hz, "pll_crossover_hz")
    pm = _pos(pm_deg, "pm_deg")
    if pm < PM_MIN_DEG or pm >= 90:
        raise ValueError(f"pm_deg must be in [{PM_MIN_DEG}, 90) (got {pm})")
    if not mdll_stable(g):
        raise ValueError(f"g_target {g} gives an unstable MDLL loop")
    c_tot = n_i * icp * k_t(kvco, f_out) / g
    if k_pll is None:
        phi = math.radians(pm)
        sqrt_b = math.tan(phi) + 1 / math.cos(phi)
        i_pll = n_i * c_tot * wc ** 2 / (kvco * sqrt_b)
        k = i_pll / icp
    else:
        k = _pos(k_pll, "k_pll")
        sqrt_b = n_i * c_tot * wc ** 2 / (kvco * k * icp)
        if sqrt_b <= 1:
            raise ValueError(f"k_pll {k}: the pump is too strong for a {wc / 2 / math.pi:.3g} Hz crossover")
        got = math.degrees(math.atan(sqrt_b) - math.atan(1 / sqrt_b))
        if got < pm:
            raise ValueError(f"k_pll {k}: phase margin {got:.1f} deg at the crossover, below {pm} deg")
    b = sqrt_b ** 2
    c2 = c_tot / b
    c1 = c_tot - c2
    r = sqrt_b / (wc * c1)
    return Design(c_tot=c_tot, c1=c1, c2=c2, r=r, icp_mdll=icp, k_pll=k, kvco_hz_per_v=kvco, f_out=f_out,
                  n=n_i, f_ref=f_ref)


def figures(d, n, kvco_hz_per_v=None, r_bypassed=True):
    """Both modes' figures of design d at division ratio n and f_out = n*f_ref.

    kvco_hz_per_v: K_VCO at that output; None holds K_VCO/f_out at the design point's value.
    Returns a dict: g_c, g_r, g (= g_c + g_r), stable, bw_mhz (None if unstable), crossover_mhz, pm_deg.
    """
    n = int(_pos(n, "n"))
    f_out = n * d.f_ref
    kvco = d.kvco_hz_per_v * f_out / d.f_out if kvco_hz_per_v is None else _pos(kvco_hz_per_v, "kvco")
    g_c, g_r = mdll_gains(n, d.icp_mdll, kvco, f_out, d.c1, d.c2, d.r, d.f_ref, r_bypassed)
    bw = mdll_bw_hz(g_c, g_r, d.f_ref)
    fc = pll_crossover_hz(d.icp_pll, kvco, n, d.r, d.c1, d.c2)
    return {"n": n, "f_out_ghz": f_out / 1e9, "kvco_ghz_per_v": kvco / 1e9, "g_c": g_c, "g_r": g_r,
            "g": g_c + g_r, "stable": mdll_stable(g_c, g_r), "bw_mhz": None if bw is None else bw / 1e6,
            "crossover_mhz": fc / 1e6, "pm_deg": pll_phase_margin_deg(d.icp_pll, kvco, n, d.r, d.c1, d.c2)}


PLL_MAX = 168                   # rtl/seq.sv: PLL mode's ceiling, ref cycles (it hands over earlier on the window)
SETTLE_COLUMNS = ("corner", "n", "kvco_ghz_per_v", "icp_pll_ua", "r_kohm", "c1_ff", "c2_ff", "residual_pct")


def settle_table(path, e_max=40e-12, cycles=PLL_MAX):
    """PLL-mode settling for each row of a CSV of measured corner values (SETTLE_COLUMNS; lines starting with #
    are notes). Returns one dict a row: the inputs, the crossover and margin, and, from the residual taken
    both ways (ring fast and slow), the worse settling count and peak. A missing column or value raises."""
    rows = []
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no rows")
    head = [h.strip() for h in lines[0].split(",")]
    if tuple(head) != SETTLE_COLUMNS:
        raise ValueError(f"{path}: columns {head}, expected {list(SETTLE_COLUMNS)}")
    for ln in lines[1:]:
        cells = [c.strip() for c in ln.split(",")]
        if len(cells) != len(head) or not all(cells):
            raise ValueError(f"{path}: garbled row {ln!r}")
        rec = dict(zip(head, cells))
        try:
            n = int(rec["n"])
            kvco, icp = float(rec["kvco_ghz_per_v"]) * 1e9, float(rec["icp_pll_ua"]) * 1e-6
            r, c1, c2 = float(rec["r_kohm"]) * 1e3, float(rec["c1_ff"]) * 1e-15, float(rec["c2_ff"]) * 1e-15
            res = float(rec["residual_pct"]) / 100
        except ValueError as exc:
            raise ValueError(f"{path}: {ln!r}: {exc}") from None
        fast = pll_settle(icp, kvco, n, r, c1, c2, res, e_max, cycles)
        slow = pll_settle(icp, kvco, n, r, c1, c2, -res, e_max, cycles)
        worst = None if fast.cycles is None or slow.cycles is None else max(fast.cycles, slow.cycles)
        rows.append(dict(rec, crossover_mhz=pll_crossover_hz(icp, kvco, n, r, c1, c2) / 1e6,
                         pm_deg=pll_phase_margin_deg(icp, kvco, n, r, c1, c2), cycles=worst,
                         peak_ps=max(fast.peak, slow.peak) * 1e12, slipped=fast.slipped or slow.slipped))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--settle"]:
        if len(argv) != 2:
            print("usage: python3 -m luarin.loopdesign --settle CORNERS.csv", file=sys.stderr)
            return 2
        try:
            rows = settle_table(argv[1])
        except (OSError, ValueError) as exc:
            print(f"loopdesign: {exc}", file=sys.stderr)
            return 2
        print("PLL mode from the band search's worst residual, both signs; |e| <= 40 ps within the "
              f"{PLL_MAX}-cycle ceiling")
        print("| corner | N | K_VCO GHz/V | I_cp uA | crossover MHz | PM deg | peak ps | cycles to 40 ps |")
        print("|---|---|---|---|---|---|---|---|")
        for r in rows:
            cyc = "never" if r["cycles"] is None else str(r["cycles"])
            print(f"| {r['corner']} | {r['n']} | {r['kvco_ghz_per_v']} | {r['icp_pll_ua']} | {r['crossover_mhz']:.1f} | "
                  f"{r['pm_deg']:.1f} | {r['peak_ps']:.0f} | {cyc} |")
        return 0 if all(r["cycles"] is not None and r["cycles"] <= PLL_MAX for r in rows) else 1
    ap = argparse.ArgumentParser(prog="python3 -m luarin.loopdesign", description=__doc__.split("\n")[0])
    ap.add_argument("--kvco", type=float, required=True, help="K_VCO at the design point, Hz/V")
    ap.add_argument("--fout", type=float, required=True, help="output frequency at the design point, Hz")
    ap.add_argument("--n", type=int, required=True, help="division ratio at the design point")
    ap.add_argument("--fref", type=float, default=F_REF, help="reference frequency, Hz (250e6)")
    ap.add_argument("--icp", type=float, default=50e-6, help="MDLL-mode pump current, A (50e-6)")
    ap.add_argument("--g", type=float, default=0.2, help="MDLL-mode G_C target (0.2)")
    ap.add_argument("--fc", type=float, default=7e6, help="PLL-mode crossover, Hz (7e6)")
    ap.add_argument("--pm", type=float, default=60.0, help="PLL-mode phase margin at the design point, deg "
                                                          "(60; at least 50)")
    ap.add_argument("--kpll", type=float, default=None, help="fix the PLL-mode pump scale instead")
    ap.add_argument("--kvco-fixed", action="store_true",
                    help="hold K_VCO at N = 14 and 18 (default: hold K_VCO/f_out)")
    a = ap.parse_args(argv)
    try:
        d = design(a.kvco, a.fout, a.n, a.fref, a.icp, a.g, a.fc, a.pm, a.kpll)
    except ValueError as exc:
        print(f"loopdesign: {exc}", file=sys.stderr)
        return 2
    print(f"design point: N = {d.n}, f_out = {d.f_out / 1e9:.4g} GHz, K_VCO = {d.kvco_hz_per_v / 1e9:.4g} GHz/V, "
          f"f_ref = {d.f_ref / 1e6:.4g} MHz")
    print(f"C_tot = {d.c_tot * 1e15:.1f} fF  C1 = {d.c1 * 1e15:.1f} fF  C2 = {d.c2 * 1e15:.1f} fF  "
          f"R = {d.r / 1e3:.2f} kOhm  (R bypassed in MDLL mode)")
    print(f"I_cp MDLL = {d.icp_mdll * 1e6:.2f} uA  I_cp PLL = {d.icp_pll * 1e6:.3f} uA  (k_pll = {d.k_pll:.4f})")
    print("K_VCO at N = 14 and 18: " + ("held fixed" if a.kvco_fixed else "K_VCO/f_out held"))
    for n in (14, 18):
        f = figures(d, n, d.kvco_hz_per_v if a.kvco_fixed else None)
        bw = "unstable" if f["bw_mhz"] is None else f"{f['bw_mhz']:.2f}"
        print(f"N = {n}: MDLL G = {f['g']:.4f} (G_C {f['g_c']:.4f}, G_R {f['g_r']:.4f}) bw_mhz = {bw}; "
              f"PLL crossover = {f['crossover_mhz']:.3f} MHz, PM = {f['pm_deg']:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
