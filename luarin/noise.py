# ==============================================================================
# noise.py              Random-jitter estimate from .noise and the ring's ISF
# ==============================================================================
"""python3 -m luarin.noise --corner tt_025c --plot doc/plots/phase_noise.png

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
here is an estimate: the ring's ISF from charge kicks, device noise from .noise at the cycle's bias
points (after Hajimiri and Lee), through the MDLL's reset and loop. The reference is taken noiseless.
"""
import argparse
import math
import os
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from luarin import loopdesign, ringwalk, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
F_REF = 250e6
K_B = 1.380649e-23
BAND_LO, BAND_HI = 10e3, 125e6
NOTE = ("estimate from ngspice .noise at the cycle's bias points and the ring's impulse sensitivity function "
        "(charge kicks in one transient); the reference is taken noiseless")

# loop (spice/cp.sp, spice/lpf.sp; architecture, Loop)
I_CP = 50e-6
C1, C2 = 0.777e-12, 63e-15
T_ON = 30e-12              # both pump sources on vctrl once a reference cycle: the reset pulse, its budget's top

# ring runs
TMAX = 2e-12
T_KICK0 = 1.0e-9           # first kick; the ring is released at 120 ps
T_CAL = 1.7e-9
T_UIC = 2.5e-9             # from zero the bias starts up in about 2 ns
CAL_FROM = 0.5e-9
DV_CAL = 0.02
KICK_Q = 0.1e-15           # about 7 % of the kicked node's charge swing
PHASES = 20
CHECK_PHASES = (0.125, 0.375, 0.625, 0.875)
STAGES = 5                 # starved stages a, b, e, g, d: one ISF and one noise pattern, shifted
NOISE_POINTS = 10
OUTLIER = 10               # a device's noise at one point over ten times its largest at the others: a model artefact
SPACING = 2                # cycles from one kick to the next
# stage b (s1 -> s2) of spice/vco_ring.sp: in benches/noise_stage.sp, and in the ring of benches/noise_tune.sp
PULL_UP = ("npbs", "npb")
PULL_DOWN = ("nnb", "nnbv")
REPLICA = ("n.xring.nnrv", "n.xring.nprd")
# The held ring's and the pump's operating points are fragile cold (the pump deck's read NaN at ff -40 C with
# 1 Tohm to ground); each tie to ground carries 4kT/rshunt of noise at most, 1.6e-30 A^2/Hz at 10 Gohm.
TUNE_RSHUNT = (1e12, 1e11, 1e10)

# band and vctrl (fraction of vdd) to start from, near N x 250 MHz: the band whose vmid frequency is nearest,
# as the loop's band search and the model's lock point take it, from the ring bench's tables at the corner's
# temperature (signoff sim of the ring bench: tt_025c on the trim of commit 287883c, ss_105c and ff_m40c on commit 7d5ca08)
PRESET = {"tt_025c": {14: (7, 0.47), 18: (11, 0.47)},
          "ss_105c": {14: (11, 0.48), 18: (14, 0.52)},
          "ff_m40c": {14: (1, 0.50), 18: (7, 0.46)}}
VL, VH = 0.30, 0.60

# MDLL time series
REF_CYCLES = 1 << 17
SEGMENTS = 4               # Welch: segments of REF_CYCLES / SEGMENTS reference cycles, half overlapped
SEED = 20261224


# ---------------------------------------------------------------------------------------------- theory

def isf(dt, dq, f0):
    """Phase shift per coulomb, omega0 * dt / dq (rad/C): Gamma / q_max."""
    if dq == 0 or f0 <= 0:
        raise ValueError("dq must be non-zero and f0 positive")
    return 2 * math.pi * f0 * np.asarray(dt, dtype=float) / dq


def cycle_mean(phase, y):
    """Mean over one cycle of y sampled at phases (fractions of a cycle, any order), trapezoidal and periodic."""
    p = np.mod(np.asarray(phase, dtype=float), 1.0)
    y = np.asarray(y, dtype=float)
    if p.size < 2 or p.shape != y.shape:
        raise ValueError("need two or more phases, one value each")
    o = np.argsort(p)
    p, y = p[o], y[o]
    pp = np.concatenate([p, [p[0] + 1]])
    yy = np.concatenate([y, [y[0]]])
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(pp)) / 2)


def periodic_interp(phase, xp, fp):
    xp = np.mod(np.asarray(xp, dtype=float), 1.0)
    o = np.argsort(xp)
    return np.interp(np.mod(phase, 1.0), xp[o], np.asarray(fp, dtype=float)[o], period=1.0)


def _mean(phase, y):
    return float(np.mean(y)) if phase is None else cycle_mean(phase, y)


def white_phase_psd(g, s_white, stages=1, phase=None):
    """One-sided PSD of phase drift, rad^2/Hz, from white current noise.

    g: ISF per coulomb at evenly spread phases (or at phase, averaged over the cycle); s_white: the one-sided
    current noise PSD (A^2/Hz) at the same phases (cyclostationary: the noise follows the bias point).
    Uncorrelated stages add.
    """
    g = np.asarray(g, dtype=float)
    return stages * _mean(phase, g ** 2 * np.asarray(s_white, dtype=float))


def flicker_phase_coef(g, k_groups, stages=1, phase=None):
    """C in the one-sided PSD C/f of phase drift, rad^2, from flicker noise K/f (A^2) of independent device
    groups, each modulated by the bias point: each upconverts through its own mean of g * sqrt(K)."""
    g = np.asarray(g, dtype=float)
    return stages * float(sum(_mean(phase, g * np.sqrt(np.asarray(k, dtype=float))) ** 2 for k in k_groups))


def leeson_l(p_drift, f):
    """L(f), 1/Hz, of a phase whose drift rate has one-sided PSD p_drift(f) (rad^2/Hz): S_phi = p/(2 pi f)^2,
    L = S_phi / 2."""
    f = np.asarray(f, dtype=float)
    return np.asarray(p_drift, dtype=float) / (2 * (2 * math.pi * f) ** 2)


def sigma1(p_white, f0):
    """Rms timing jitter accumulated over one free-running cycle, s, from white drift of one-sided PSD
    p_white (rad^2/Hz)."""
    return math.sqrt(p_white / 2 / f0) / (2 * math.pi * f0)


def integrate_rj(f, l_dbc_hz, f0, lo=BAND_LO, hi=BAND_HI):
    """Rms jitter, s, from L(f) in dBc/Hz over [lo, hi] (log-linear interpolation, trapezoidal in f)."""
    f = np.asarray(f, dtype=float)
    l = np.asarray(l_dbc_hz, dtype=float)
    if f.size < 2 or f.shape != l.shape or np.any(np.diff(f) <= 0):
        raise ValueError("f must rise, one L value each")
    if f[0] > lo or f[-1] < hi:
        raise ValueError(f"L(f) spans {f[0]:.3g}..{f[-1]:.3g} Hz, the band {lo:.3g}..{hi:.3g} Hz")
    grid = np.geomspace(lo, hi, 4000)
    lin = 10 ** (np.interp(np.log(grid), np.log(f), l) / 10)
    return math.sqrt(2 * np.trapezoid(lin, grid)) / (2 * math.pi * f0)


def colored(psd, m, fs, rng):
    """m samples at rate fs of Gaussian noise with one-sided PSD psd(f) (unit^2/Hz), no DC."""
    w = rng.standard_normal(m)
    spec = np.fft.rfft(w)
    f = np.fft.rfftfreq(m, 1 / fs)
    h = np.zeros_like(f)
    h[1:] = np.sqrt(np.asarray(psd(f[1:]), dtype=float) * fs / 2)
    return np.fft.irfft(spec * h, m)


def welch(x, fs, segments=SEGMENTS):
    """One-sided PSD of x (Hann, half-overlapped segments of len(x)/segments). Returns (f, psd), no DC."""
    x = np.asarray(x, dtype=float)
    n = x.size // segments
    if n < 16:
        raise ValueError("too few samples for the segments")
    win = np.hanning(n)
    acc, count = 0.0, 0
    for s in range(0, x.size - n + 1, n // 2):
        seg = x[s:s + n] - x[s:s + n].mean()
        acc = acc + np.abs(np.fft.rfft(seg * win)) ** 2
        count += 1
    p = 2 * acc / count / (fs * np.sum(win ** 2))
    f = np.fft.rfftfreq(n, 1 / fs)
    return f[1:], p[1:]


def mdll_edges(increments, n, g):
    """Output edge timing errors, s, of the MDLL from the ring's per-cycle timing increments.

    Each reference edge replaces the ring's N-th edge (the reference is noiseless), so the walk restarts at
    every injection; the loop moves the ring period by -G/N of the error e_k it measured:
    e_k = w_k + u_k, u_k+1 = u_k - G*e_k, where w_k is the walk over the N cycles and u_k the period error
    times N. Edge j after injection k carries X(kN + j) - X(kN) + (j/N)*u_k. Returns len(increments) // n * n
    edges, the injected one (j = 0) first in each reference cycle.
    """
    inc = np.asarray(increments, dtype=float)
    k = inc.size // n
    if k < 2 or n < 1:
        raise ValueError("need two or more reference cycles")
    walk = np.cumsum(inc[:k * n].reshape(k, n), axis=1)       # X(kN + j) - X(kN), j = 1..N
    w = walk[:, -1]
    u = np.zeros(k)
    for i in range(k - 1):
        u[i + 1] = u[i] - g * (w[i] + u[i])
    j = np.arange(n)
    x = np.zeros((k, n))
    x[:, 1:] = walk[:, :-1]
    return (x + np.outer(u, j / n)).ravel()


def mdll_phase_noise(increment_psd, n, g, f_ref=F_REF, ref_cycles=REF_CYCLES, seed=SEED):
    """(f, L(f) in 1/Hz) at the MDLL output for ring increments of one-sided PSD increment_psd(f) (s^2/Hz at
    the output rate)."""
    fs = n * f_ref
    rng = np.random.default_rng(seed)
    inc = colored(increment_psd, ref_cycles * n, fs, rng)
    x = mdll_edges(inc, n, g)
    f, sx = welch(x, fs)
    return f, (2 * math.pi * fs) ** 2 * sx / 2


# ---------------------------------------------------------------------------------------------- decks

def header_text(corner, params=()):
    """The corner's header as signoff writes it, from the locked rows (for runs outside signoff); params:
    (name, value) pairs that replace the corner's own, as signoff's --at does (cwire=0.3e-15)."""
    limits = tomllib.loads((ROOT / "signoff" / "mdll.limits.toml").read_text())
    row = next((c for c in limits["corner"] if c["name"] == corner), None)
    if row is None:
        raise SystemExit(f"no corner {corner} in signoff/mdll.limits.toml")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{row['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {row['temp']}",
             f".param vdd={row['vdd']}"]
    values = dict(row["params"])
    for k, v in params:
        if k not in values:
            raise SystemExit(f"corner {corner} has no parameter {k}")
        values[k] = v
    lines += [f".param {k}={v}" for k, v in values.items()]
    return "\n".join(lines) + "\n"


def cells_text():
    return "".join((ROOT / "spice" / f"{c}.sp").read_text()
                   for c in ("vco_ring", "bias", "fcnt", "cp", "lpf", "dcc_cor", "outbuf"))


def _text(x):
    """A file's text, or x itself when it is deck text (it holds a newline)."""
    if isinstance(x, Path) or "\n" not in str(x):
        return Path(x).read_text()
    return x


class Runner:
    def __init__(self, workdir, header, netlist):
        self.root = Path(workdir)
        self.header, self.netlist = _text(header), _text(netlist)
        self.t0 = 0.0
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", self.header, re.M)
        if not m:
            raise spice.SimulationError("the corner header has no .param vdd")
        self.vdd = float(m.group(1))
        m = re.search(r"^\s*\.param\b.*\bc_spread\s*=\s*([-+0-9.eE]+)", self.header, re.M)
        self.c_spread = float(m.group(1)) if m else 1.0
        m = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", self.header, re.M)
        self.temp = float(m.group(1)) if m else 25.0

    def dir(self, name):
        d = self.root / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "corner.spice").write_text(self.header)
        (d / "cells.spice").write_text(self.netlist)
        return d

    def run(self, deck, name, params, expect):
        d = self.dir(name)
        spice.run(spice.deck_params(BENCHES / deck, params), d, deck[:-3], expect=expect)
        return d


def kick_file(path, kicks, tstop):
    """Filesource rows: a triangle of base 2 * TMAX and area q at each (t, q), on the TMAX grid."""
    rows = [(0.0, 0.0)]
    for t, q in sorted(kicks):
        t = round(t / TMAX) * TMAX
        if t <= rows[-1][0]:
            raise ValueError("kicks overlap")
        rows += [(t, 0.0), (t + TMAX, q / TMAX), (t + 2 * TMAX, 0.0)]
    rows.append((max(tstop, rows[-1][0] + TMAX), 0.0))
    Path(path).write_text("".join(f"{t:.6e} {a:.6e}\n" for t, a in rows))


NAMES = ["s1", "s2", "s4", "mx", "fb", "vtn", "vpb", "idr"]


def ring_run(r, name, band, vc, duration, kicks=None):
    """One free-running transient, duration after the ring's start (r.t0); kick times are absolute.

    A run whose operating point fails (the held ring at -40 C) is run again from zero (uic), where the bias
    starts up first, and so are the later runs of r.
    """
    d = r.dir(name)
    while True:
        tstop = r.t0 + duration
        for node in ("s2", "s4", "mx"):
            kick_file(d / f"kick_{node}.txt", (kicks or {}).get(node, []), tstop)
        params = {"band": band, "vc": f"{vc:.5f}", "kick": 1 if kicks else 0, "tstop": f"{tstop:.6g}",
                  "tmax": f"{TMAX:.3g}", "uic": 1 if r.t0 else 0}
        try:
            spice.run(spice.deck_params(BENCHES / "noise_ring.sp", params), d, "noise_ring", expect=["ring.txt"])
            break
        except spice.SimulationError:
            log = (d / "noise_ring.log").read_text(errors="replace")
            if r.t0 or kicks or "operating point could not be simulated" not in log:
                raise
            r.t0 = T_UIC
            print(f"# {name}: no operating point; this and the later ring runs start from zero (uic)")
    w = spice.read_wrdata(d / "ring.txt", NAMES)
    (d / "ring.txt").unlink()
    return w


def ring_power(w, vdd, t_from):
    """The ring's mean supply power (its own source vdr) over whole cycles of s2 after t_from."""
    e = edges(w, "s2", vdd)
    e = e[e > t_from]
    if e.size < 3:
        raise spice.SimulationError(f"ring power: {e.size} edges of s2 after {t_from * 1e9:.2f} ns")
    return -ringwalk.mean_over(w["time"], w["idr"], e[0], e[-1]) * vdd


def thermal_floor(p_ring, f0, df, temp_k):
    """Thermal limit of a ring oscillator's phase noise, L(df) = 7.33 kT/P (f0/df)^2 (figure of merit 165 dB)."""
    return 7.33 * K_B * temp_k / p_ring * (f0 / df) ** 2


def edges(w, node, vdd, kind="rise"):
    t, v = w["time"], w[node]
    if kind == "rise":
        return ringwalk.rising_edges(t, v, vdd / 2)
    return ringwalk.rising_edges(t, -v, -vdd / 2)


def frequency(w, vdd, t_from):
    e = edges(w, "s2", vdd)
    e = e[e > t_from]
    if e.size < 3:
        raise spice.SimulationError(f"the ring did not run: {e.size} edges of s2 after {t_from * 1e9:.2f} ns")
    return (e.size - 1) / (e[-1] - e[0])


def calibrate(r, corner, n):
    """Band and vctrl where the ring runs at N x 250 MHz, and K_VCO there, from short free-running runs."""
    band, x = PRESET.get(corner, {}).get(n, (8, 0.45))
    target = n * F_REF
    for _ in range(4):
        v0 = x * r.vdd
        w0 = ring_run(r, f"n{n}_cal_b{band}_a", band, v0, T_CAL)
        f0 = frequency(w0, r.vdd, r.t0 + CAL_FROM)
        f1 = frequency(ring_run(r, f"n{n}_cal_b{band}_b", band, v0 + DV_CAL, T_CAL), r.vdd, r.t0 + CAL_FROM)
        kvco = (f1 - f0) / DV_CAL
        if kvco <= 0:
            raise spice.SimulationError(f"band {band}: f does not rise with vctrl")
        vc = v0 + (target - f0) / kvco
        if VL * r.vdd <= vc <= VH * r.vdd:
            return band, vc, kvco
        band += 1 if vc > VH * r.vdd else -1
        if not 0 <= band <= 15:
            break
        x = 0.45
    raise spice.SimulationError(f"no band reaches {target / 1e9:.2f} GHz inside the window")


def shifts(wk, wr, vdd, node, t_kicks):
    """Lasting edge shift, s, of each kick: the kicked run against the reference on node's edges just before
    the next kick, less the same before this one."""
    out = []
    rk = [edges(wk, node, vdd, k) for k in ("rise", "fall")]
    rr = [edges(wr, node, vdd, k) for k in ("rise", "fall")]
    for a, b in zip(rk, rr):
        if a.size != b.size:
            raise spice.SimulationError(f"{node}: {a.size} edges kicked, {b.size} in the reference run")
    bounds = list(t_kicks) + [None]

    def lag(t_end):
        vals = []
        for a, b in zip(rk, rr):
            i = np.flatnonzero(b < t_end)
            if i.size == 0:
                raise spice.SimulationError("no edge before a kick")
            vals.append(a[i[-1]] - b[i[-1]])
        return float(np.mean(vals))

    before = [lag(t) for t in bounds[:-1]]
    end = rr[0][-1] - 1e-12
    after = before[1:] + [lag(end)]
    return np.array(after) - np.array(before)


def plan_kicks(wr, vdd, period, t_start=0.0, checks=True):
    """Kick times: the ISF on s2 at PHASES phases; with checks, twice the charge at four of them, then s4 and
    mx at four phases each (phase from each node's own rising edge in the reference run)."""
    rises = {node: edges(wr, node, vdd) for node in ("s2", "s4", "mx")}
    plan = [("s2", (i + 0.5) / PHASES, KICK_Q) for i in range(PHASES)]
    if checks:
        plan += [("s2", p, 2 * KICK_Q) for p in CHECK_PHASES]
        plan += [("s4", p, KICK_Q) for p in CHECK_PHASES]
        plan += [("mx", p, KICK_Q) for p in CHECK_PHASES]
    out, t = [], T_KICK0 + t_start
    for node, p, q in plan:
        e = rises[node]
        base = e[np.searchsorted(e, t)]
        out.append((node, p, q, base + p * period))
        t = base + (SPACING - 0.5) * period
    return out, t + 1.5 * period


def ring_isf(r, n, band, vc, checks=True):
    """Free-running reference run and kicked run; returns the ISF table and the reference waveforms."""
    period0 = 1 / (n * F_REF)
    duration = T_KICK0 + (PHASES + (3 * len(CHECK_PHASES) if checks else 0) + 2) * SPACING * period0 * 1.03
    wr = ring_run(r, f"n{n}_ref", band, vc, duration)
    tstop_guess = r.t0 + duration
    f0 = frequency(wr, r.vdd, r.t0 + T_KICK0 / 2)
    plan, t_end = plan_kicks(wr, r.vdd, 1 / f0, r.t0, checks)
    if t_end > tstop_guess:
        raise spice.SimulationError(f"the kicks need {t_end * 1e9:.2f} ns, the run has {tstop_guess * 1e9:.2f}")
    kicks = {}
    for node, p, q, t in plan:
        kicks.setdefault(node, []).append((t, q))
    wk = ring_run(r, f"n{n}_kick", band, vc, duration, kicks)
    t_kicks = [round(t / TMAX) * TMAX for _, _, _, t in plan]
    dt = shifts(wk, wr, r.vdd, "s2", t_kicks)
    rows = []
    for (node, p, q, _), t, d in zip(plan, t_kicks, dt):
        e = edges(wk, node, r.vdd)
        last = e[e <= t + TMAX][-1]
        rows.append((node, float(np.mod((t + TMAX - last) * f0, 1.0)), q, float(d)))
    return rows, f0, wr


def stage_noise(r, n, wr, f0):
    """.noise of stage b frozen at NOISE_POINTS phases of one late cycle of the reference run."""
    e = edges(wr, "s2", r.vdd)
    t0 = e[-3]
    pts = []
    for i in range(NOISE_POINTS):
        p = (i + 0.5) / NOISE_POINTS
        t = t0 + p / f0
        vals = {k: float(np.interp(t, wr["time"], wr[k])) for k in ("s1", "s2", "vtn", "vpb")}
        d = r.run("noise_stage.sp", f"n{n}_stage{i}", {"v1": f"{vals['s1']:.5f}", "v2": f"{vals['s2']:.5f}",
                                                       "vtn": f"{vals['vtn']:.5f}", "vpb": f"{vals['vpb']:.5f}"},
                  ["stage.txt"])
        pts.append((p, vals, read_noise(d / "stage.txt")))
    return pts


def tune_noise(r, n, band, vc):
    """Tuning stage and bias noise referred to vctrl: (f, white and flicker parts in V^2/Hz).

    Everything before vtn moves both starver halves as vctrl does, so its noise on vtn over vtn's gain from
    vctrl at 1 MHz refers it; the gain at 1 MHz, not at each frequency, so that the nodes' own roll-off stays
    in. The vpb replica (Nnrv, Nprd) moves the pmos half alone: half its noise on vpb, over vpb's gain.
    """
    for rshunt in TUNE_RSHUNT:
        try:
            d = r.run("noise_tune.sp", f"n{n}_tune", {"band": band, "vc": f"{vc:.5f}", "rshunt": f"{rshunt:g}"},
                      ["tune_vtn.txt", "tune_vpb.txt"])
            break
        except spice.SimulationError:
            if rshunt == TUNE_RSHUNT[-1]:
                raise
    out = []
    for name in ("tune_vtn.txt", "tune_vpb.txt"):
        tab = read_noise(d / name)
        i1 = int(np.argmin(np.abs(tab["f"] - 1e6)))
        if tab["in"][i1] <= 0 or tab["out"][i1] <= 0:
            raise spice.SimulationError(f"tuning noise: no gain from vctrl in {name}")
        out.append((tab, tab["out"][i1] / tab["in"][i1]))
    (tn, gn), (tp, gp) = out
    if not np.allclose(tn["f"], tp["f"]):
        raise spice.SimulationError("tuning noise: vtn and vpb on different frequencies")
    w_n, k_n = spectra(tn, None)
    w_p, k_p = spectra(tp, REPLICA)
    return tn["f"], w_n / gn ** 2 + w_p / (2 * gp) ** 2, k_n / gn ** 2 + k_p / (2 * gp) ** 2


def spectra(tab, names):
    """(white, flicker) PSDs at every frequency, summed over devices names (all when None)."""
    w = np.zeros_like(tab["f"])
    k = np.zeros_like(tab["f"])
    for name, (tot, fl) in tab["dev"].items():
        if names is None or name in names:
            w += np.maximum(tot ** 2 - fl ** 2, 0.0)
            k += fl ** 2
    return w, k


def loglog(f, fp, yp):
    """y(f) through (fp, yp) in log-log, flat beyond the ends."""
    yp = np.maximum(np.asarray(yp, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(fp), np.log(yp)))


SUFFIX = re.compile(r"_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$")


def read_noise(path):
    """{'f': freqs, 'out': onoise_spectrum, 'in': inoise_spectrum, 'dev': {name: (total, flicker)}} from a
    wrdata of a noise plot (densities, per volt or amp root hertz)."""
    path = Path(path)
    with path.open() as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.shape[1] != len(head) or data.shape[0] < 1:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns for {len(head)} names")
    col = {}
    for i, h in enumerate(head):
        col.setdefault(h, i)
    for need in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if need not in col:
            raise spice.SimulationError(f"{path}: no {need}")
    dev = {}
    for h, i in col.items():
        if not h.startswith("onoise_") or h == "onoise_spectrum" or SUFFIX.search(h):
            continue
        name = h[len("onoise_"):]
        fl = col.get(h + "_1overf")
        dev[name] = (data[:, i], data[:, fl] if fl is not None else np.zeros(data.shape[0]))
    if not dev:
        raise spice.SimulationError(f"{path}: no device noise columns")
    return {"f": data[:, col["frequency"]], "out": data[:, col["onoise_spectrum"]],
            "in": data[:, col["inoise_spectrum"]], "dev": dev}


def split(tab, names, f_white, f_flicker):
    """(white PSD at f_white, flicker K = PSD x f at f_flicker) summed over devices names (all when None)."""
    iw = int(np.argmin(np.abs(tab["f"] - f_white)))
    ifl = int(np.argmin(np.abs(tab["f"] - f_flicker)))
    sw = kf = 0.0
    for name, (tot, fl) in tab["dev"].items():
        if names is not None and name not in names:
            continue
        sw += max(tot[iw] ** 2 - fl[iw] ** 2, 0.0)
        kf += fl[ifl] ** 2 * tab["f"][ifl]
    return sw, kf


def pump_noise(r, vc):
    """Pump (both sources on) and filter noise: (f, pump current PSD white and flicker parts, A^2/Hz; filter's
    voltage PSD at vctrl, V^2/Hz)."""
    for rshunt in TUNE_RSHUNT:
        try:
            d = r.run("noise_cp.sp", "pump", {"vc": f"{vc:.5f}", "rshunt": f"{rshunt:g}"}, ["cp.txt", "lpf.txt"])
            break
        except spice.SimulationError:
            if rshunt == TUNE_RSHUNT[-1]:
                raise
    cp, lpf = read_noise(d / "cp.txt"), read_noise(d / "lpf.txt")
    f = cp["f"]
    fl = sum(v[1] ** 2 for k, v in cp["dev"].items() if ".xcp." in k)
    tot = sum(v[0] ** 2 for k, v in cp["dev"].items() if ".xcp." in k)
    sv = sum(v[0] ** 2 for k, v in lpf["dev"].items() if ".xlpf." in k)
    if not np.allclose(lpf["f"], f):
        raise spice.SimulationError("pump and filter noise on different frequencies")
    return f, tot - fl, fl, sv


# ---------------------------------------------------------------------------------------------- estimate

def cap_outliers(x, factor=OUTLIER):
    """Each column of x (points x quantities) capped at the largest of its other points, where it exceeds
    that by factor: a device off at one point cannot be noisier than where it conducts most. Returns
    (capped x, number of values capped)."""
    x = np.array(x, dtype=float)
    count = 0
    for j in range(x.shape[1]):
        for i in range(x.shape[0]):
            rest = np.delete(x[:, j], i).max()
            if x[i, j] > factor * rest:
                x[i, j] = rest
                count += 1
    return x, count


def ring_figures(rows, pts, tune, f0, kvco):
    """Ring drift PSDs from the ISF rows, the frozen-stage noise points and the tuning noise."""
    isf_rows = [x for x in rows if x[0] == "s2" and x[2] == KICK_Q]
    phase = np.array([x[1] for x in isf_rows])
    g = isf(np.array([x[3] for x in isf_rows]), KICK_Q, f0)
    p_pts = np.array([p[0] for p in pts])
    dev = {d: cap_outliers(np.array([split(p[2], (d,), 10e6, 1e6) for p in pts])) for d in PULL_UP + PULL_DOWN}
    capped = sum(c for _, c in dev.values())
    sw = sum(dev[d][0][:, 0] for d in PULL_UP + PULL_DOWN)
    kp = sum(dev[d][0][:, 1] for d in PULL_UP)
    kn = sum(dev[d][0][:, 1] for d in PULL_DOWN)
    # point phases count from the reference run's s2 rising edge, as the kicks' do
    pw = white_phase_psd(g, periodic_interp(phase, p_pts, sw), STAGES, phase)
    cf = flicker_phase_coef(g, [periodic_interp(phase, p_pts, kp), periodic_interp(phase, p_pts, kn)], STAGES,
                            phase)

    check = {}
    for node in ("s2", "s4", "mx"):
        for x in rows:
            if x[0] == node and x[2] != KICK_Q or (x[0] == node and node != "s2"):
                ref = float(periodic_interp(x[1], phase, g))
                check.setdefault(node if x[2] == KICK_Q else "s2_double", []).append(
                    (x[1], float(isf(x[3], x[2], f0)), ref))
    return {"phase": phase, "g": g, "p_white": pw, "c_flicker": cf, "tune": tune, "check": check, "capped": capped,
            "sw_pts": sw, "kp_pts": kp, "kn_pts": kn, "p_pts": p_pts}


def estimate(workdir, header, netlist, ndiv, corner=None, log=print, checks=True):
    """Random jitter at N = ndiv: {'rj_ps', 'parts', 'f_hz', 'l_dbc_hz', 'note', ...}.

    header and netlist: the corner header and a netlist with vco_ring, bias, fcnt, cp and lpf (paths or
    text). corner names the band preset (the corner header's own name when None). checks: the ISF's
    linearity and node checks (twice the charge; s4 and mx), which only print; the model bench leaves them
    to make phase-noise.
    """
    r = Runner(Path(workdir) / f"noise_n{ndiv}", header, netlist)
    if corner is None:
        m = re.match(r"\*\s*(\S+)", r.header)
        corner = os.environ.get("SIGNOFF_CORNER") or (m.group(1) if m else "")
    n = int(ndiv)
    band, vc, kvco = calibrate(r, corner, n)
    rows, f0, wr = ring_isf(r, n, band, vc, checks)
    pts = stage_noise(r, n, wr, f0)
    tune = tune_noise(r, n, band, vc)
    ring = ring_figures(rows, pts, tune, f0, kvco)
    fp, cp_w, cp_k, sv_lpf = pump_noise(r, vc)

    # loop gain at this corner: G_C with R bypassed (MDLL mode)
    f_out = n * F_REF
    c_tot = (C1 + C2) * r.c_spread
    g_c, _ = loopdesign.mdll_gains(n, I_CP, kvco, f_out, C1 * r.c_spread, C2 * r.c_spread)
    k_t = kvco / f_out ** 2

    # drift PSDs (rad^2/Hz, one-sided) by source; ring increments per cycle: S_n = (T/omega)^2 * P
    duty = T_ON / (1 / F_REF)
    i1 = int(np.argmin(np.abs(fp - 1e6)))
    cp_white = float(cp_w[i1])
    cp_flick_k = float(cp_k[i1] * fp[i1])
    lpf_f, lpf_sv = fp, sv_lpf

    def vctrl_sv(f):
        s_cur = duty * cp_white + duty ** 2 * cp_flick_k / f
        sv = s_cur / (2 * math.pi * f * c_tot) ** 2
        sv_r = np.exp(np.interp(np.log(f), np.log(lpf_f), np.log(lpf_sv)))
        return sv + sv_r

    omega = 2 * math.pi * f_out
    scale = (1 / f_out / omega) ** 2
    ft, tw, tk = tune
    k2 = (2 * math.pi * kvco) ** 2
    drift = {
        "ring_white": lambda f: ring["p_white"] + k2 * loglog(f, ft, tw),
        "ring_flicker": lambda f: ring["c_flicker"] / f + k2 * loglog(f, ft, tk),
        "vctrl": lambda f: (2 * math.pi * kvco) ** 2 * vctrl_sv(f),
    }
    f_plot = np.geomspace(BAND_LO, BAND_HI, 200)
    parts, l_by = {}, {}
    for name, p in drift.items():
        f, l = mdll_phase_noise(lambda ff, p=p: scale * p(ff), n, g_c)
        l_by[name] = smooth(f, l, f_plot)
        parts[name] = integrate_rj(f, 10 * np.log10(l), f_out) * 1e12

    # the ring's parts split into the stages' own noise and the tuning stage's and bias's (log only)
    split_rj = {}
    for name, p in {"stages white": lambda f: np.full_like(f, ring["p_white"]),
                    "tuning and bias white": lambda f: k2 * loglog(f, ft, tw),
                    "stages flicker": lambda f: ring["c_flicker"] / f,
                    "tuning and bias flicker": lambda f: k2 * loglog(f, ft, tk)}.items():
        f, l = mdll_phase_noise(lambda ff, p=p: scale * p(ff), n, g_c)
        split_rj[name] = integrate_rj(f, 10 * np.log10(l), f_out) * 1e12

    dcc = dcc_buffer(r, n, f_out)
    l_by["dcc_buffer"] = dcc["l"](f_plot)
    parts["dcc_buffer"] = integrate_rj(f_plot, 10 * np.log10(l_by["dcc_buffer"]), f_out) * 1e12
    total = math.sqrt(sum(v ** 2 for v in parts.values()))

    s1 = sigma1(ring["p_white"], f0)
    tw1, tk1, tw9 = loglog(1e6, ft, tw), loglog(1e6, ft, tk), loglog(1e9, ft, tw)
    log(f"# N = {n}: band {band}, vctrl {vc * 1e3:.1f} mV, f0 {f0 / 1e9:.4f} GHz, K_VCO {kvco / 1e9:.3f} GHz/V, "
        f"G_C {g_c:.3f}")
    log(f"# ISF on s2: rms of omega0*dt/dq {np.sqrt(np.mean(ring['g'] ** 2)):.4g} rad/C, mean "
        f"{np.mean(ring['g']):.4g} rad/C over {len(ring['g'])} kicks of {KICK_Q * 1e15:.2f} fC")
    for key, vals in ring["check"].items():
        log(f"# check {key}: " + ", ".join(f"phase {p:.3f}: {a:.4g} against s2's {b:.4g}" for p, a, b in vals))
    log(f"# stages alone: sigma_1 (white) {s1 * 1e15:.1f} fs; free-running L(1 MHz) white "
        f"{10 * np.log10(leeson_l(ring['p_white'], 1e6)):.1f} dBc/Hz, flicker "
        f"{10 * np.log10(leeson_l(ring['c_flicker'] / 1e6, 1e6)):.1f} dBc/Hz")
    p_ring = ring_power(wr, r.vdd, r.t0 + T_KICK0 / 2)
    floor = thermal_floor(p_ring, f0, 1e6, r.temp + 273.15)
    l_free = leeson_l(ring["p_white"] + k2 * tw1, 1e6)
    log(f"# free-running ring, white FM at 1 MHz: {10 * np.log10(l_free):.1f} dBc/Hz, the thermal floor of a ring of "
        f"{p_ring * 1e3:.3f} mW at {f0 / 1e9:.3f} GHz {10 * np.log10(floor):.1f} dBc/Hz "
        f"(7.33 kT/P (f0/df)^2): {10 * np.log10(l_free / floor):+.1f} dB above it")
    log(f"# tuning stage and bias referred to vctrl: white {math.sqrt(tw1) * 1e9:.1f} nV/rtHz at 1 MHz and "
        f"{math.sqrt(tw9) * 1e9:.1f} at 1 GHz, flicker {math.sqrt(tk1) * 1e9:.1f} nV/rtHz at 1 MHz; free-running "
        f"L(1 MHz) {10 * np.log10(leeson_l(k2 * (tw1 + tk1), 1e6)):.1f} dBc/Hz")
    if ring["capped"]:
        log(f"# stage noise: {ring['capped']} device values over {OUTLIER} times their largest at the other points, "
            "capped there")
    log("# ring parts: " + ", ".join(f"{k} {v:.3f} ps" for k, v in split_rj.items()))
    log(f"# pump on vctrl (both sources): white {math.sqrt(cp_white) * 1e12:.2f} pA/rtHz, flicker "
        f"{math.sqrt(cp_flick_k / 1e6) * 1e12:.2f} pA/rtHz at 1 MHz, duty {duty:.4f}; filter "
        f"{math.sqrt(np.interp(1e6, lpf_f, lpf_sv)) * 1e9:.2f} nV/rtHz at 1 MHz")
    log(f"# dcc and buffer: {dcc['text']}")
    return {"rj_ps": total, "parts": parts, "f_hz": f_plot, "l_dbc_hz": {k: 10 * np.log10(v) for k, v in l_by.items()},
            "note": NOTE, "n": n, "f0_hz": f0, "kvco_hz_per_v": kvco, "g_c": g_c, "band": band, "vctrl_v": vc,
            "sigma1_ps": s1 * 1e12, "ring_power_w": p_ring, "floor_margin_db": float(10 * np.log10(l_free / floor)),
            "isf": {"phase": ring["phase"].tolist(), "g": ring["g"].tolist()}}


def smooth(f, l, f_out):
    """L on f_out: mean of the Welch bins in a band around each point (log spaced)."""
    edges_ = np.sqrt(f_out[:-1] * f_out[1:])
    edges_ = np.concatenate([[f_out[0] ** 2 / edges_[0]], edges_, [f_out[-1] ** 2 / edges_[-1]]])
    out = np.empty_like(f_out)
    for i in range(f_out.size):
        sel = (f >= edges_[i]) & (f < edges_[i + 1])
        out[i] = np.mean(l[sel]) if np.any(sel) else np.interp(f_out[i], f, l)
    return out


CHAIN = ["ckin", "n1", "n2", "ckc", "o1", "o2", "o3", "o4", "ck_out"]
CHAIN_OFFSETS = (-0.75, -0.25, 0.25, 0.75)   # kicks across each node's 20-80 % transition
CHAIN_POINTS = 12


def chain_run(r, name, f_ck, tstop, kicks=None):
    d = r.dir(name)
    for i in range(1, 9):
        kick_file(d / f"kick_{i}.txt", (kicks or {}).get(i, []), tstop)
    params = {"fck": f"{f_ck:.6g}", "kick": 1 if kicks else 0, "tstop": f"{tstop:.6g}", "tmax": f"{TMAX:.3g}"}
    spice.run(spice.deck_params(BENCHES / "noise_dcc.sp", params), d, "noise_dcc", expect=["chain.txt"])
    w = spice.read_wrdata(d / "chain.txt", CHAIN)
    (d / "chain.txt").unlink()
    return w


def crossings_any(w, node, level):
    t, v = w["time"], w[node]
    return np.sort(np.concatenate([ringwalk.rising_edges(t, v, level), ringwalk.rising_edges(t, -v, -level)]))


def transition(w, node, c, vdd):
    """20-80 % time of node's transition through c."""
    a = crossings_any(w, node, 0.2 * vdd)
    b = crossings_any(w, node, 0.8 * vdd)
    ta = a[np.argmin(np.abs(a - c))]
    tb = b[np.argmin(np.abs(b - c))]
    return abs(tb - ta)


def dcc_buffer(r, n, f_out):
    """Edge timing noise of corrector and buffer driving 30 fF: ISF of each stage output from kicks, noise
    from the frozen chain at CHAIN_POINTS instants around each edge. Returns {'l': L(f), 'text': log}."""
    period = 1 / f_out
    t0 = 1.0e-9
    tstop = t0 + (8 * 2 * len(CHAIN_OFFSETS) + 3) * period
    wr = chain_run(r, f"n{n}_chain_ref", f_out, tstop)
    vdd = r.vdd
    out = {"rise": ringwalk.rising_edges(wr["time"], wr["ck_out"], vdd / 2),
           "fall": ringwalk.rising_edges(wr["time"], -wr["ck_out"], -vdd / 2)}
    plan, t = [], t0
    for i in range(1, 9):
        node = CHAIN[i]
        for kind in ("rise", "fall"):
            for off in CHAIN_OFFSETS:
                e = out[kind][out[kind] > t + 0.5 * period][0]
                c = crossings_any(wr, node, vdd / 2)
                c = c[c <= e + 1e-15][-1]
                tr = transition(wr, node, c, vdd)
                tk = round((c + off * tr) / TMAX) * TMAX
                plan.append((i, kind, off, tr, tk - TMAX, c - e, e))
                t = e
    if t + period > tstop:
        raise spice.SimulationError("the chain's kicks outrun its run")
    kicks = {}
    for i, kind, off, tr, tk, rel, e in plan:
        kicks.setdefault(i, []).append((tk, KICK_Q))
    wk = chain_run(r, f"n{n}_chain_kick", f_out, tstop, kicks)
    kout = {"rise": ringwalk.rising_edges(wk["time"], wk["ck_out"], vdd / 2),
            "fall": ringwalk.rising_edges(wk["time"], -wk["ck_out"], -vdd / 2)}
    for kind in out:
        if kout[kind].size != out[kind].size:
            raise spice.SimulationError("the kicked chain lost or gained an output edge")

    # frozen chain at instants around one late rising and one late falling output edge
    noise_at = {}
    for kind in ("rise", "fall"):
        e = out[kind][-2]
        c0 = crossings_any(wr, "ckin", vdd / 2)
        c0 = c0[c0 < e][-1]
        rel = np.linspace(c0 - e - 10e-12, 15e-12, CHAIN_POINTS)
        sw = np.zeros((CHAIN_POINTS, 8))
        kf = np.zeros((CHAIN_POINTS, 8))
        for k, dt_ in enumerate(rel):
            vals = {f"v{j}": f"{float(np.interp(e + dt_, wr['time'], wr[CHAIN[j]])):.5f}" for j in range(9)}
            d = r.run("noise_chain.sp", f"n{n}_chain_{kind}{k}", vals, [f"chain{i}.txt" for i in range(1, 9)])
            for i in range(1, 9):
                sw[k, i - 1], kf[k, i - 1] = split(read_noise(d / f"chain{i}.txt"), None, 10e6, 1e6)
        noise_at[kind] = (rel, sw, kf)

    var_w, coef_f = {}, {}
    for kind in ("rise", "fall"):
        rel, sw, kf = noise_at[kind]
        vw, amp = 0.0, np.zeros(8)
        for (i, kd, off, tr, tk, _, e) in plan:
            if kd != kind:
                continue
            j = int(np.flatnonzero(out[kind] == e)[0])
            h = (kout[kind][j] - out[kind][j]) / KICK_Q
            x = tk + TMAX - e
            s = float(np.interp(x, rel, sw[:, i - 1]))
            k_ = float(np.interp(x, rel, kf[:, i - 1]))
            step = 0.5 * tr
            vw += h ** 2 * s / 2 * step
            amp[i - 1] += h * math.sqrt(k_) * step
        var_w[kind] = vw
        coef_f[kind] = float(np.sum(amp ** 2))
    vw = (var_w["rise"] + var_w["fall"]) / 2
    cf = (coef_f["rise"] + coef_f["fall"]) / 2
    w0 = 2 * math.pi * f_out

    def l(f):
        f = np.asarray(f, dtype=float)
        return w0 ** 2 / 2 * (2 * vw / f_out + cf / f)

    text = (f"white {math.sqrt(var_w['rise']) * 1e15:.1f} / {math.sqrt(var_w['fall']) * 1e15:.1f} fs rms an edge "
            f"(rising / falling), flicker timing PSD {cf:.3g} s^2 / f, {len(plan)} kicks on 8 nodes")
    return {"l": l, "text": text, "var_white": vw, "coef_flicker": cf}


# ---------------------------------------------------------------------------------------------- command

def worst(results):
    """The result with the largest rj_ps."""
    if not results:
        raise ValueError("no results")
    return max(results, key=lambda x: x["rj_ps"])


def plot(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(results), figsize=(5.2 * len(results), 4.0), sharey=True, squeeze=False)
    colors = {"ring_white": "C0", "ring_flicker": "C1", "vctrl": "C2", "dcc_buffer": "C3"}
    for ax, res in zip(axes[0], results):
        f = res["f_hz"]
        tot = 10 * np.log10(sum(10 ** (v / 10) for v in res["l_dbc_hz"].values()))
        for k, v in res["l_dbc_hz"].items():
            ax.semilogx(f, v, color=colors.get(k), lw=1.2, label=f"{k} ({res['parts'][k]:.3f} ps)")
        ax.semilogx(f, tot, "k", lw=1.8, label=f"total ({res['rj_ps']:.3f} ps rms)")
        ax.set_title(f"N = {res['n']}, {res['f0_hz'] / 1e9:.2f} GHz")
        ax.set_xlabel("offset frequency (Hz)")
        ax.set_xlim(BAND_LO, BAND_HI)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7, loc="lower left")
    axes[0][0].set_ylabel("L(f) (dBc/Hz)")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    global KICK_Q
    ap = argparse.ArgumentParser(prog="python3 -m luarin.noise")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_025c"))
    ap.add_argument("--n", type=int, action="append", help="N (14 and 18 by default)")
    ap.add_argument("--out", help="work folder (build/noise/CORNER by default; SIGNOFF_DIR under signoff)")
    ap.add_argument("--plot", help="PNG of L(f) by source")
    ap.add_argument("--kick-fc", type=float, default=KICK_Q * 1e15, help="ISF kick charge, fC (linearity runs)")
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="a corner parameter in place of the corner's own (cwire=0.3e-15); outside signoff only")
    a = ap.parse_args(argv)
    params = []
    for s in a.param:
        k, sep, v = s.partition("=")
        if not sep or not k or not v:
            ap.error(f"--param {s}: not NAME=VALUE")
        params.append((k, v))
    KICK_Q = a.kick_fc * 1e-15
    t_start = time.time()
    ns = a.n or [14, 18]
    if os.environ.get("SIGNOFF_HEADER"):
        if params:
            ap.error("--param is for runs outside signoff (signoff sets the corner's parameters itself)")
        header, netlist = spice.corner_header(), spice.cells_netlist()
        work = Path(spice.env("SIGNOFF_DIR"))
    else:
        header, netlist = header_text(a.corner, params), cells_text()
        work = Path(a.out or ROOT / "build" / "noise" / a.corner)
    commit = os.popen(f"git -C {ROOT} rev-parse --short HEAD 2>/dev/null").read().strip() or "unknown"
    if os.popen(f"git -C {ROOT} status --porcelain -- luarin benches spice 2>/dev/null").read().strip():
        commit += " with uncommitted edits"
    results = []
    for n in ns:
        res = estimate(work, header, netlist, n, corner=a.corner)
        results.append(res)
        for k, v in res["parts"].items():
            spice.emit(f"rj_{k}_ps_n{n}", v, "{:.4f}")
        spice.emit(f"rj_ps_n{n}", res["rj_ps"], "{:.4f}")
        spice.emit(f"sigma1_ps_n{n}", res["sigma1_ps"], "{:.4f}")
    print(f"# {NOTE}")
    spice.emit("rj_ps", worst(results)["rj_ps"], "{:.4f}")
    if a.plot:
        plot(results, a.plot, f"MDLL phase noise by source, estimate (.noise and ISF, reference noiseless): "
                              f"python3 -m luarin.noise --corner {a.corner}"
                              + "".join(f" --param {k}={v}" for k, v in params) + f", tree of commit {commit}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("wall_s", time.time() - t_start, "{:.1f}")
    spice.emit("cpu_s", ru.ru_utime + ru.ru_stime, "{:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as exc:
        print(f"noise estimate failed: {exc}", file=sys.stderr)
        sys.exit(1)
