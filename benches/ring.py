#!/usr/bin/env python3
# ==============================================================================
# ring.py               Ring bench: bands, trim steps and K_VCO
# ==============================================================================
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import ringwalk as rw  # noqa: E402
from luarin import spice  # noqa: E402

# control window, fractions of vdd
VL, VMID, VH = 0.30, 0.45, 0.60
WINDOW = (VL, VMID, VH)
DV = 0.010                 # K_VCO: central difference of +-10 mV
K_TARGETS = (3.5e9, 4.0e9, 4.5e9)
TRIM_MID = 32
TEMPS = (-40.0, 105.0)     # the drift runs the bands in use at the other end too
CWIRE_LAYOUT = 0.30e-15    # doubled wire loads, the stand-in for layout: band 0 at VL and band 15 at VH again

# walk timing
EDGE = 20e-12              # ramp of every code and control change
T_RUN = 0.4e-9             # selb releases the ring at 100 ps; its first rising edge comes within 0.4 ns
T_RUN_UIC = 2.5e-9         # from zero (uic) the bias starts up too, in about 2 ns
SETTLE_EDGE = 3 * EDGE     # an edge this soon after a change still ends an undisturbed cycle
MARGIN = 1.15              # on a period predicted from the pilot (the prediction runs 0-15 % long)
MARGIN_KNOWN = 1.1         # on a period measured in the band walk

# Every time point falls on tmax in these runs, so the step sets the accuracy. At 2 ps the frequency
# reads 5e-4 low in every segment alike, with 2e-5 rms from cycle to cycle; a trim step (0.1-0.25 %)
# needs 1 ps (1e-6 rms).
STEP_BANDS = "2p"
STEP_TRIM = "1p"
STEP_HOLD = "20p"
RSHUNT = 1e12
LEAK_RSHUNT = (1e12, 1e11, 1e10)
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint", re.IGNORECASE)

# band and K_VCO segments: drop the edge that ends the change's cycle, measure the next whole cycle
SKIP_BANDS, CYCLES_BANDS = 1, 1
PILOT = ((0, VL, 1.5e-9), (0, VH, 1.3e-9), (15, VH, 0.6e-9), (15, VL, 0.8e-9))
PILOT_TRIES = 3

# The bias settles with a time constant near 0.2 ns after a trim change (tt, 105 C): a one-code step
# is settled to 1e-6 of f after 0.5 ns, a jump of 30 codes to 3e-6 after 1 ns. The ring's frequency
# creeps by 3e-5 over its first 3 ns and drifts by a few 1e-6 a nanosecond after that (ss 105 C: 31 -> 32
# read 0.0906 % up and 0.0937 % down), so the trim walk starts with an unmeasured 1.5 ns at code 32 and
# runs each checked step as k, k + 1, k.
SETTLE_STEP = 0.5e-9
SETTLE_JUMP = 1.0e-9
T_WARM = 1.5e-9
CYCLES_TRIM = 2
# f(I) needs only the relative slope: codes 0, 32 and 63 ride in the K_VCO walk at 2 ps, whose offset
# is common to the three
SETTLE_FIT = 0.8e-9

# trim sweep: the operating point at code 32, then every code
T_HOLD = 1.0e-9            # one unit; +0.25 ns for each doubling of the flipped bit's weight
HOLD_BREAK, HOLD_BREAKS = 4e-12, 16
T_HOLD_CHECK = 0.25e-9     # the current may move by 1 % of a step over the last 0.25 ns of a code
HOLD_SETTLED = 0.01

WALK_DECK = ROOT / "benches" / "ring.sp"
HOLD_DECK = ROOT / "benches" / "ring_hold.sp"
LEAK_DECK = ROOT / "benches" / "ring_leak.sp"


RUNS = []                  # (name, cpu s, time points) of every ngspice run
NO_OP = []                 # walks whose operating point failed (the same held state in every walk)


def run(deck, params, name, expect, header=None, stim=None):
    """Run deck with params in the run folder NAME, its corner header (the corner's own by default) and
    cells written as one .include line each, and its generated sources (stim: file name, text) beside it."""
    d = spice.run_dir(name)
    (d / "corner.spice").write_text(f".include {header or spice.corner_header()}\n")
    (d / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    if stim:
        (d / stim[0]).write_text(stim[1] + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        spice.run(spice.deck_params(deck, params), d, name, expect=expect)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = (d / f"{name}.log").read_text() if (d / f"{name}.log").exists() else ""
        points = sum(int(x) for x in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))
        RUNS.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, points))
    return d


def op_failed(name):
    log = spice.run_dir(name) / f"{name}.log"
    return log.exists() and bool(OP_FAILED.search(log.read_text()))


def bit_sources(band, code, vctrl, starts, vdd):
    """PWL sources of a walk: band and trim bits (complemented for the inverting driver) and vctrl."""
    src = []
    for i in range(4):
        src.append(f"vb{i} b{i}i 0 " + rw.pwl([vdd * (1 - ((b >> i) & 1)) for b in band], starts, EDGE))
    for i in range(6):
        src.append(f"vt{i} t{i}i 0 " + rw.pwl([vdd * (1 - ((c >> i) & 1)) for c in code], starts, EDGE))
    src.append("vvc vctrl 0 " + rw.pwl([vdd * x for x in vctrl], starts, EDGE))
    return "\n".join(src)


def walk(name, segments, tmax, cycles, vdd, header=None):
    """One transient through segments [(band, code, vctrl fraction, length, settle, skip)].

    Edges count from settle after a segment's start; skip of them are dropped, then cycles whole cycles
    are measured. Returns (f, ring power, bias power) for each segment. header: the corner header to run
    with (the corner's own by default).
    """
    # Every change starts on the time grid of tmax, which the steps follow. A change that fell between grid
    # points made ngspice shorten the step before it, and the step after it failed down to 1e-24 s (ff -40 C,
    # band 1 -> 2; ss -40 C, a vctrl step).
    # The operating point is solved with the ring held at band 0, code 32 and vctrl at vmid; the walk moves
    # to its first segment in the first 20 ps. It failed at tt -40 C even with rshunt: a walk whose
    # operating point fails starts from zero (uic), and so do the later ones.
    grid = float(tmax.rstrip("p")) * 1e-12
    for start in ("uic",) if NO_OP else ("op", "uic"):
        t_run = T_RUN if start == "op" else T_RUN_UIC
        starts = [0.0, EDGE + grid]
        for k, s in enumerate(segments):
            starts.append(starts[-1] + np.ceil((s[3] + (t_run if k == 0 else 0.0)) / grid) * grid)
        band = [0] + [s[0] for s in segments]
        code = [TRIM_MID] + [s[1] for s in segments]
        vctrl = [VMID] + [s[2] for s in segments]
        params = {"tstop": f"{starts[-1]:.6g}", "tmax": tmax, "uic": int(start == "uic"), "rshunt": f"{RSHUNT:g}"}
        stim = ("ring_stim.inc", bit_sources(band, code, vctrl, starts[:-1], vdd))
        try:
            d = run(WALK_DECK, params, name, ["ring.txt"], header=header, stim=stim)
            break
        except spice.SimulationError:
            if start == "uic" or not op_failed(name):
                raise
            NO_OP.append(name)
            print(f"# {name}: no operating point; this and the later walks start from zero (uic)")
    w = spice.read_wrdata(d / "ring.txt", ["fb", "idr", "idb"])
    (d / "ring.txt").unlink()
    edges = rw.rising_edges(w["time"], w["fb"], vdd / 2)
    out = []
    for k, s in enumerate(segments):
        t0 = starts[k + 1] + s[4] + (t_run if k == 0 else 0.0)
        try:
            first, last, n = rw.segment_window(edges, t0, starts[k + 2], s[5], cycles)
        except ValueError as exc:
            raise spice.SimulationError(f"{name}, band {s[0]} code {s[1]} vctrl {s[2] * vdd:.3f} V: {exc}")
        out.append((rw.frequency(first, last, n),
                    -rw.mean_over(w["time"], w["idr"], first, last) * vdd,
                    -rw.mean_over(w["time"], w["idb"], first, last) * vdd))
    return out


def band_segment(band, code, x, period, margin):
    """A band or K_VCO segment: the change's cycle, the dropped one and the measured ones."""
    return (band, code, x, SETTLE_EDGE + (1 + SKIP_BANDS + CYCLES_BANDS) * period * margin, SETTLE_EDGE,
            SKIP_BANDS)


def pilot(vdd):
    """Periods of bands 0 and 15 at VL and VH, to size the band walk's segments."""
    scale = 1.0
    for _ in range(PILOT_TRIES):
        try:
            segs = [(b, TRIM_MID, x, t * scale, SETTLE_EDGE, 0) for b, x, t in PILOT]
            r = walk("pilot", segs, STEP_BANDS, 1, vdd)
            return {(b, x): 1 / f for (b, x, _), (f, _, _) in zip(PILOT, r)}
        except spice.SimulationError as exc:
            if "whole cycles" not in str(exc):
                raise
            scale *= 2
    raise spice.SimulationError(f"pilot: too few cycles even at {scale / 2:g}x its segment lengths")


def predicted_period(p, band, x):
    """A band's period from bands 0 and 15: the longer of linear and geometric interpolation in the band
    index, at VL for vmid (the longer period of the two)."""
    x = VL if x == VMID else x
    a, b = p[(0, x)], p[(15, x)]
    u = band / 15
    return max(a + (b - a) * u, a * (b / a) ** u)


def other_temperature_header(rd):
    """A copy of the corner header at the other end of the temperature range (-40 <-> 105 C)."""
    text = Path(spice.corner_header()).read_text()
    temp = float(spice.env("SIGNOFF_TEMP"))
    other = TEMPS[1] if temp == TEMPS[0] else TEMPS[0]
    if temp not in TEMPS:
        raise spice.SimulationError(f"the ring bench runs at {TEMPS[0]} or {TEMPS[1]} C, not {temp:g}")
    new, count = re.subn(r"^\.temp\s+\S+", f".temp {other:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"{spice.corner_header()}: no single .temp line")
    path = rd / f"header_{other:g}C.spice"
    path.write_text(new)
    return path, temp, other


def wire_header(rd, cwire):
    """A copy of the corner header with every local net's wire load at cwire."""
    text = Path(spice.corner_header()).read_text()
    new, count = re.subn(r"^\.param\s+cwire\s*=\s*\S+", f".param cwire={cwire:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"{spice.corner_header()}: no single .param cwire line")
    path = rd / f"header_cwire_{cwire * 1e15:g}fF.spice"
    path.write_text(new)
    return path


def hold_sweep(vdd):
    """The ring's starving current at every trim code, each settled for 1 ns or more."""
    gray = [n ^ (n >> 1) for n in range(64)]
    levels = [(TRIM_MID, T_HOLD)]
    for c in gray:
        levels.append((c, T_HOLD * (1 + 0.25 * np.log2(c ^ levels[-1][0]))))
    starts = [0.0]
    for lv in levels:
        starts.append(starts[-1] + lv[1])
    src = [f"vt{i} t{i}i 0 " + rw.pwl([vdd * (1 - ((lv[0] >> i) & 1)) for lv in levels], starts[:-1], EDGE)
           for i in range(6)]
    marks = [t + k * HOLD_BREAK for t in starts[1:-1] for k in range(HOLD_BREAKS)]
    breaks = "vbrk brk 0 pwl(0 0 " + " ".join(f"{t:.7g} {(k % 2) * 1e-3:g}" for k, t in enumerate(marks, 1)) + ")"
    params = {"tstop": f"{starts[-1]:.6g}", "tmax": STEP_HOLD}
    d = run(HOLD_DECK, params, "hold", ["hold.txt"], stim=("ring_hold_stim.inc", "\n".join(src + [breaks])))
    w = spice.read_wrdata(d / "hold.txt", ["ib"])
    ends = np.array(starts[2:]) - 1e-12
    order = np.argsort(gray)
    ibias = np.interp(ends, w["time"], w["ib"])[order]
    drift = np.abs(ibias - np.interp(ends - T_HOLD_CHECK, w["time"], w["ib"])[order])
    if not np.all(ibias > 0):
        raise spice.SimulationError("hold: the ring's starving current is not positive at every code")
    step = np.median(np.abs(np.diff(ibias)))
    if drift.max() > HOLD_SETTLED * step:
        raise spice.SimulationError(f"hold: code {int(np.argmax(drift))} still moves by "
                                    f"{drift.max() / step * 100:.1f} % of a step at its segment's end")
    return ibias, drift.max() / step


def leakage(vdd):
    """Current into vctrl at vmid and at VH, ring held."""
    for rshunt in LEAK_RSHUNT:
        params = {"vmid": f"{VMID * vdd:.6g}", "vh": f"{VH * vdd:.6g}", "dvw": f"{(VH - VMID) * vdd:.6g}",
                  "band": 0, "code": TRIM_MID, "rshunt": f"{rshunt:g}"}
        try:
            d = run(LEAK_DECK, params, "leak", ["leak.txt"])
            break
        except spice.SimulationError:
            if rshunt == LEAK_RSHUNT[-1] or not op_failed("leak"):
                raise
    w = spice.read_wrdata(d / "leak.txt", ["i"])
    if w["i"].size != 2:
        raise spice.SimulationError(f"leak: {w['i'].size} points, need vmid and VH")
    return np.abs(-w["i"] - w["time"] / rshunt)


def trim_walk(bt, period, ibias, vdd):
    """Checked trim steps run as transients: 31 -> 32 and the largest and the smallest step of the starving
    current, each as k, k + 1, k so that the ring's slow drift cancels. Returns ({k: step %}, {code: f})."""
    di = np.diff(ibias) / ibias[:-1]
    pairs = sorted({TRIM_MID - 1, int(np.argmax(di)), int(np.argmin(di))}, key=lambda k: abs(k - TRIM_MID))
    path = [(TRIM_MID, T_WARM)]
    for k in pairs:
        path += [(c, SETTLE_STEP if abs(c - path[-1][0]) <= 2 else SETTLE_JUMP) for c in (k, k + 1, k)]
    segs = [(bt, c, VMID, settle + (1 + CYCLES_TRIM) * period * 1.06 * MARGIN_KNOWN, settle, 0)
            for c, settle in path]
    f = [x[0] for x in walk("trim", segs, STEP_TRIM, CYCLES_TRIM, vdd)]
    steps, codes = {}, {}
    for i, k in enumerate(pairs):
        a, b, c = f[1 + 3 * i: 4 + 3 * i]
        steps[k] = (b / ((a + c) / 2) - 1) * 100
        codes[k], codes[k + 1] = (a + c) / 2, b
    return steps, codes


def main():
    t_start = time.time()
    vdd = float(spice.env("SIGNOFF_VDD"))
    rd = spice.run_dir()

    # trim currents, and leakage into vctrl
    ibias, hold_drift = hold_sweep(vdd)
    leak = leakage(vdd)

    # bands: every band at VL, vmid and VH, serpentine in vctrl
    p = pilot(vdd)
    segs = []
    for b in range(16):
        for x in (WINDOW if b % 2 == 0 else WINDOW[::-1]):
            segs.append(band_segment(b, TRIM_MID, x, predicted_period(p, b, x), MARGIN))
    r = walk("bands", segs, STEP_BANDS, CYCLES_BANDS, vdd)
    f, pr, pb = np.zeros((16, 3)), np.zeros((16, 3)), np.zeros((16, 3))
    for s, (fr, prr, pbr) in zip(segs, r):
        j = WINDOW.index(s[2])
        f[s[0], j], pr[s[0], j], pb[s[0], j] = fr, prr, pbr

    # K_VCO at VL, vmid and VH of the bands nearest 3.5, 4.0 and 4.5 GHz at vmid; then f at trim codes 0,
    # 32 and 63 at the band nearest 4 GHz, for f(I)
    kb = [int(np.argmin(np.abs(f[:, 1] - ft))) for ft in K_TARGETS]
    bt = int(np.argmin(np.abs(f[:, 1] - 4e9)))
    segs = [band_segment(b, TRIM_MID, WINDOW[j] + s * DV / vdd, 1.03 / f[b, j], MARGIN_KNOWN)
            for b in kb for j in range(3) for s in (-1, 1)]
    segs += [(bt, c, VMID, SETTLE_FIT + 2 * 1.06 / f[bt, 1] * MARGIN_KNOWN, SETTLE_FIT, 0) for c in (0, TRIM_MID, 63)]
    r = walk("kvco", segs, STEP_BANDS, CYCLES_BANDS, vdd)
    fk = np.array([x[0] for x in r[:18]]).reshape(3, 3, 2)
    kv = rw.kvco(fk[:, :, 0], fk[:, :, 1], DV)
    fit = {c: x[0] for c, x in zip((0, TRIM_MID, 63), r[18:])}

    # drift at fixed codes: the bands in use at VL, vmid and VH, trim 32, at the other temperature end
    header2, temp, other = other_temperature_header(rd)
    segs = [band_segment(b, TRIM_MID, x, 1.15 / f[b, j], MARGIN) for b in kb for j, x in enumerate(WINDOW)]
    r = walk("drift", segs, STEP_BANDS, CYCLES_BANDS, vdd, header=header2)
    f_other = np.array([x[0] for x in r]).reshape(3, 3)
    f_here = f[kb, :]
    f_cold, f_hot = (f_here, f_other) if temp < other else (f_other, f_here)
    drift = (f_hot / f_cold - 1) * 100

    # the range's ends again at doubled wire loads
    segs = [band_segment(0, TRIM_MID, VL, 1.15 / f[0, 0], MARGIN), band_segment(15, TRIM_MID, VH, 1.15 / f[15, 2], MARGIN)]
    r = walk("wire", segs, STEP_BANDS, CYCLES_BANDS, vdd, header=wire_header(rd, CWIRE_LAYOUT))
    f_wire = [x[0] for x in r]

    # trim at the band nearest 4 GHz: every step from the starving currents through f(I); the checked steps
    # measured directly at 1 ps
    direct, fd = trim_walk(bt, 1 / f[bt, 1], ibias, vdd)
    pairs = sorted(direct)
    ft = rw.trim_curve(ibias, fit)
    converted = rw.steps_pct(ft)
    steps = converted.copy()
    for k in pairs:
        steps[k] = direct[k]

    # files
    with open(rd / "ring_bands.csv", "w") as fh:
        fh.write("band,vctrl_v,f_ghz,ring_power_mw\n")
        for b in range(16):
            for j, x in enumerate(WINDOW):
                fh.write(f"{b},{x * vdd:.4f},{f[b, j] / 1e9:.6f},{pr[b, j] * 1e3:.5f}\n")
    with open(rd / "ring_trim.csv", "w") as fh:
        fh.write(f"# band {bt}, vctrl {VMID * vdd:.4f} V; f_ghz from ibias through f(I) at codes 0, 32 and 63 "
                 f"(2 ps step), direct_f_ghz from the trim walk (1 ps)\ntrim,ibias_ua,f_ghz,direct_f_ghz\n")
        for c in range(64):
            fh.write(f"{c},{ibias[c] * 1e6:.5f},{ft[c] / 1e9:.7f}," + (f"{fd[c] / 1e9:.7f}" if c in fd else "") + "\n")
    with open(rd / "ring_kvco.csv", "w") as fh:
        fh.write("band,vctrl_v,f_minus_ghz,f_plus_ghz,kvco_mhz_per_v,kvco_over_f_per_v\n")
        for i, b in enumerate(kb):
            for j, x in enumerate(WINDOW):
                fh.write(f"{b},{x * vdd:.4f},{fk[i, j, 0] / 1e9:.6f},{fk[i, j, 1] / 1e9:.6f},"
                         f"{kv[i, j] / 1e6:.2f},{kv[i, j] / fk[i, j].mean():.4f}\n")

    # log
    ov = rw.overlap_pct(f[:, 0], f[:, 2])
    for b in range(16):
        print(f"# band {b:2d}: f(VL) {f[b, 0] / 1e9:.4f}  f(vmid) {f[b, 1] / 1e9:.4f}  f(VH) {f[b, 2] / 1e9:.4f} GHz"
              + (f"  overlap with {b + 1}: {ov[b]:.1f} %" if b < 15 else ""))
    print(f"# trim band {bt}: f(0) {fit[0] / 1e9:.5f}  f(32) {fit[TRIM_MID] / 1e9:.5f}  f(63) {fit[63] / 1e9:.5f} GHz; "
          f"held current settled to {hold_drift * 100:.2f} % of a step")
    for k in pairs:
        print(f"# trim step {k} -> {k + 1}: direct {direct[k]:.5f} %, through f(I) {converted[k]:.5f} %")
    for i, b in enumerate(kb):
        print(f"# K_VCO band {b}: " + ", ".join(f"{kv[i, j] / 1e6:.0f} MHz/V at {WINDOW[j] * vdd:.3f} V"
                                                 for j in range(3)))
    for i, b in enumerate(kb):
        print(f"# drift band {b}, -40 -> 105 C at trim {TRIM_MID}: " +
              ", ".join(f"{drift[i, j]:+.2f} % at {WINDOW[j]:.2f} vdd" for j in range(3)))
    print(f"# at {CWIRE_LAYOUT * 1e15:.2f} fF of wire load: band 0 at VL {f_wire[0] / 1e9:.4f} GHz, "
          f"band 15 at VH {f_wire[1] / 1e9:.4f} GHz")
    for name, cpu, points in RUNS:
        print(f"# run {name}: {points} time points, {cpu:.1f} s cpu")

    # figures
    spice.emit("fmin_ghz", f[0, 0] / 1e9)
    spice.emit("fmax_ghz", f[15, 2] / 1e9)
    spice.emit("overlap_min_pct", float(ov.min()))
    spice.emit("fmin_wire_ghz", f_wire[0] / 1e9)
    spice.emit("fmax_wire_ghz", f_wire[1] / 1e9)
    spice.emit("trim_step_max_pct", float(steps.max()))
    spice.emit("trim_step_min_pct", float(steps.min()))
    spice.emit("trim_conv_err_pct", max(abs(direct[k] - converted[k]) for k in pairs))
    spice.emit("trim_band", bt)
    reach_down = (1 - fit[0] / fit[TRIM_MID]) * 100
    reach_up = (fit[63] / fit[TRIM_MID] - 1) * 100
    spice.emit("trim_reach_pct", min(reach_down, reach_up))
    spice.emit("trim_reach_down_pct", reach_down)
    spice.emit("trim_reach_up_pct", reach_up)
    spice.emit("drift_pct", float(np.max(np.abs(drift))))
    for name, k in zip(("3p5", "4p0", "4p5"), kv[:, 1]):
        spice.emit(f"kvco_mhz_per_v_{name}", k / 1e6)
    kf = kv[:, 1] / fk[:, 1].mean(axis=1)
    spice.emit("kvco_over_f_per_v", float(kf.mean()))
    spice.emit("kvco_over_f_spread", rw.spread(kf))
    spice.emit("kvco_ratio", rw.spread(kv))
    spice.emit("ring_power_mw", float(pr.max() * 1e3))
    spice.emit("bias_power_mw", float(pb.mean() * 1e3))
    spice.emit("vctrl_leak_na_vmid", leak[0] * 1e9)
    spice.emit("vctrl_leak_na_vh", leak[1] * 1e9)
    try:
        from luarin import plot_tuning
        plot_tuning.plot(rd / "ring_bands.csv", rd / "ring_trim.csv", rd / "tuning.png",
                         title=f"ring tuning, {spice.env('SIGNOFF_CORNER')} {spice.env('SIGNOFF_TEMP')} C")
    except ImportError as exc:
        print(f"# no plot: {exc}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("wall_s", time.time() - t_start)
    spice.emit("cpu_s", ru.ru_utime + ru.ru_stime)


if __name__ == "__main__":
    spice.bench_main(main, "ring")
