# ==============================================================================
# modelfit.py           Model fits: surface, filter, loop response, DCC
# ==============================================================================
import math
import re

import numpy as np

F_REF = 250e6
VL, VMID, VH = 0.30, 0.45, 0.60          # control window, fractions of vdd
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ---------------------------------------------------------------------------------------------- netlists

def spice_number(text):
    """A SPICE number with its scale suffix (50k, 0.777p, 6p, 1e-9, 2meg) as a float."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", str(text).lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * (SUFFIX[m.group(2)] if m.group(2) else 1.0)


def header_params(text):
    """.param values (the last of each name wins) and .temp of a corner header, as floats."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            for w in " ".join(words[1:]).replace(" = ", "=").split():
                if "=" in w:
                    k, v = w.split("=", 1)
                    out[k.strip().lower()] = spice_number(v)
        elif words[0].lower() == ".temp" and len(words) > 1:
            out["temp"] = spice_number(words[1])
    return out


def element_value(netlist, subckt, element, params):
    """Value of a two-terminal element in a subcircuit, '{<number>*<param>}' or a plain number, with the
    corner's params (r_spread, c_spread) applied. A missing subcircuit, element or parameter raises."""
    m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\b(.*?)^\s*\.ends", netlist, re.S | re.M | re.I)
    if not m:
        raise ValueError(f"no subcircuit {subckt}")
    line = re.search(rf"^\s*{re.escape(element)}\s+\S+\s+\S+\s+(\S+)", m.group(1), re.M | re.I)
    if not line:
        raise ValueError(f"{subckt}: no element {element}")
    value = line.group(1)
    expr = re.fullmatch(r"\{\s*([^*}\s]+)\s*\*\s*([a-z_]\w*)\s*\}", value, re.I)
    if expr:
        name = expr.group(2).lower()
        if name not in params:
            raise ValueError(f"{subckt}.{element}: parameter {name} not set")
        return spice_number(expr.group(1)) * params[name]
    return spice_number(value.strip("{}"))


# ---------------------------------------------------------------------------------------------- ring surface

def lagrange(xs, ys, x):
    """The polynomial through (xs, ys) at x (one point: constant)."""
    xs = [float(v) for v in xs]
    if len(xs) != len(ys) or not xs or len(set(xs)) != len(xs):
        raise ValueError("distinct abscissae, one value each")
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        w = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                w *= (x - xj) / (xi - xj)
        total += w * yi
    return total


def window_f(f3, v, vdd):
    """f at vctrl v from f at VL, vmid and VH: the quadratic through them inside the window, and beyond it a
    line with the quadratic's slope at the nearer end. As model/mdll_params.sv's window_f."""
    pts = [VL * vdd, VMID * vdd, VH * vdd]
    if pts[0] <= v <= pts[2]:
        return lagrange(pts, f3, v)
    end = pts[0] if v < pts[0] else pts[2]
    h = 1e-4
    slope = (lagrange(pts, f3, end + h) - lagrange(pts, f3, end - h)) / (2 * h)
    return lagrange(pts, f3, end) + slope * (v - end)


def trim_factor(lo, hi, code):
    """f(code)/f(32): the quadratic through (0, lo), (32, 1) and (63, hi)."""
    return lagrange([0.0, 32.0, 63.0], [lo, 1.0, hi], float(code))


def surface_f(surf, band, code, v, temp):
    """Ring frequency from a fitted surface: surf = dict(vdd, temps [T], f [T][band][VL, vmid, VH],
    trim_lo [T], trim_hi [T]); window_f and trim_factor at each temperature, then the polynomial in T."""
    per_t = [window_f(surf["f"][i][band], v, surf["vdd"]) * trim_factor(surf["trim_lo"][i], surf["trim_hi"][i], code)
             for i in range(len(surf["temps"]))]
    return lagrange(surf["temps"], per_t, temp)


def lock_point(surf, target, temp, code=32):
    """(band, vctrl, K_VCO in Hz/V) where the ring reaches target: the band whose vmid frequency is nearest,
    vctrl by bisection inside the window. A target the band cannot reach in the window raises."""
    vdd = surf["vdd"]
    fm = [surface_f(surf, b, code, VMID * vdd, temp) for b in range(len(surf["f"][0]))]
    band = int(np.argmin(np.abs(np.array(fm) - target)))
    lo, hi = VL * vdd, VH * vdd
    flo, fhi = surface_f(surf, band, code, lo, temp), surface_f(surf, band, code, hi, temp)
    if not flo <= target <= fhi:
        raise ValueError(f"band {band} spans {flo / 1e9:.4f} to {fhi / 1e9:.4f} GHz, not {target / 1e9:.4f}")
    for _ in range(60):
        mid = (lo + hi) / 2
        if surface_f(surf, band, code, mid, temp) < target:
            lo = mid
        else:
            hi = mid
    v = (lo + hi) / 2
    dv = 1e-3
    k = (surface_f(surf, band, code, v + dv, temp) - surface_f(surf, band, code, v - dv, temp)) / (2 * dv)
    return band, v, k


# ---------------------------------------------------------------------------------------------- loop response

def pll_matrices(icp, kvco, n, r, c1, c2, f_ref=F_REF):
    """PLL mode a reference cycle at a time, as model/cp_lpf.sv and luarin.loopdesign.pll_settle step it:
    state x = (o, v1, v2), o the fb edge's time, v1 on C1, v2 (vctrl) on C2; input p, the ref edge's time.
    The pump puts I_cp (o - p) on C2, R shares it with C1 (tau = R C1 C2 / C_tot), and o moves by
    -(K_VCO / f_out) times the integral of vctrl over the cycle. Returns (A, B): x[k+1] = A x[k] + B p[k]."""
    t = 1.0 / f_ref
    ct = c1 + c2
    tau = r * c1 * c2 / ct
    decay = math.exp(-t / tau)
    a = kvco / (n * f_ref)

    def step(x, p):
        o, v1, v2 = x
        v2 = v2 + icp * (o - p) / c2
        vc = (c1 * v1 + c2 * v2) / ct
        d = v2 - v1
        integral = vc * t + (c1 / ct) * d * tau * (1.0 - decay)
        return np.array([o - a * integral, vc - (c2 / ct) * d * decay, vc + (c1 / ct) * d * decay])

    A = np.column_stack([step(e, 0.0) for e in np.eye(3)])
    B = step(np.zeros(3), 1.0)
    return A, B


def pll_response(icp, kvco, n, r, c1, c2, f, f_ref=F_REF):
    """H(e^{j 2 pi f / f_ref}) from the ref edge's time to the fb edge's time, PLL mode (pll_matrices)."""
    A, B = pll_matrices(icp, kvco, n, r, c1, c2, f_ref)
    out = []
    for fk in np.atleast_1d(np.asarray(f, dtype=float)):
        z = np.exp(2j * np.pi * fk / f_ref)
        out.append(np.linalg.solve(z * np.eye(3) - A, B)[0])
    return np.array(out)


def mdll_response(g_c, g_p, f, f_ref=F_REF):
    """H of the MDLL mode's recursion e[k+1] = (1 - g_c - g_p) e[k] + g_p e[k-1] (architecture, Loop)."""
    zi = np.exp(-2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) / f_ref)
    return zi * (g_c + g_p - g_p * zi) / (1.0 - (1.0 - g_c - g_p) * zi - g_p * zi ** 2)


def bw_hz(h, f_ref=F_REF, points=4001):
    """First frequency where |h(f)| falls to 1/sqrt(2), by bisection; None when it stays above up to f_ref/2."""
    f = np.linspace(0.0, f_ref / 2, points)
    mag2 = np.abs(h(f)) ** 2 - 0.5
    if not np.all(np.isfinite(mag2)):
        raise ValueError("the response is not finite")
    below = np.flatnonzero(mag2 <= 0)
    if below.size == 0:
        return None
    if below[0] == 0:
        raise ValueError("|H| is below -3 dB at DC")
    lo, hi = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(h(mid)[0]) ** 2 > 0.5:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def peaking_db(h, f_ref=F_REF, points=4001):
    """Largest 20 log10 |h(f)| over 0 to f_ref/2, dB (0 for a response that never rises above DC's)."""
    f = np.linspace(0.0, f_ref / 2, points)
    mag = np.abs(h(f))
    if not np.all(np.isfinite(mag)) or mag[0] <= 0:
        raise ValueError("the response is not finite, or zero at DC")
    return max(0.0, float(20 * np.log10(mag.max() / mag[0])))


def pll_stable(icp, kvco, n, r, c1, c2, f_ref=F_REF):
    A, _ = pll_matrices(icp, kvco, n, r, c1, c2, f_ref)
    return bool(np.max(np.abs(np.linalg.eigvals(A))) < 1.0)


# ---------------------------------------------------------------------------------------------- DCC

def dcc_rest_duty(i1, i2):
    """Duty at which the detector's charge balances: I1 discharges C1 for D, I2 charges it for 1 - D."""
    if not (i1 > 0 and i2 > 0):
        raise ValueError(f"detector currents must be positive (I1 {i1}, I2 {i2})")
    return i2 / (i1 + i2)


def duty_slope(v, d, v0, span=0.05):
    """d(duty)/d(vcont) at v0, per volt: least-squares line over the finite points within span of v0."""
    v = np.asarray(v, dtype=float)
    d = np.asarray(d, dtype=float)
    ok = np.isfinite(d) & (np.abs(v - v0) <= span + 1e-12)
    if ok.sum() < 2:
        raise ValueError(f"fewer than two switching points within {span} V of {v0:.3f} V")
    return float(np.polyfit(v[ok], d[ok], 1)[0])


# ---------------------------------------------------------------------------------------------- results

RESULT = re.compile(r"^RESULT (\S+)((?: \w+=\S+)+)\s*$", re.M)


def parse_results(text, tag, keys):
    """The key=value figures of the single 'RESULT tag ...' line in a testbench's transcript, as floats.
    No such line, two of them, a missing key or a value that is not a number raises ValueError."""
    found = [m for m in RESULT.finditer(text) if m.group(1) == tag]
    if len(found) != 1:
        raise ValueError(f"{len(found)} RESULT {tag} lines in the transcript")
    pairs = dict(p.split("=", 1) for p in found[0].group(2).split())
    out = {}
    for k in keys:
        if k not in pairs:
            raise ValueError(f"RESULT {tag}: no {k}")
        try:
            out[k] = float(pairs[k])
        except ValueError:
            raise ValueError(f"RESULT {tag}: {k}={pairs[k]} is not a number") from None
        if not math.isfinite(out[k]):
            raise ValueError(f"RESULT {tag}: {k} is not finite")
    return out
