#!/usr/bin/env python3
# ==============================================================================
# loop.py               Loop bench: transistor lock and steps, the model beside it
# ==============================================================================
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from luarin import loopdesign, measure, spice  # noqa: E402
from luarin import modelfit as mf  # noqa: E402
import model as modelbench  # noqa: E402  (the model bench's pump fit and Icarus runner)
import pump  # noqa: E402  (the pump bench's mismatch runs)

DECK = ROOT / "benches" / "loop.sp"
FREE_DECK = ROOT / "benches" / "loop_free.sp"
TOP = [ROOT / "spice" / "mdll.sp", ROOT / "benches" / "loop_top.inc"]
LOOP_TB = ROOT / "tb" / "loop_tb.sv"

# ------------------------------------------------------------------------------
# reference and sequence
# ------------------------------------------------------------------------------
F_REF = 250e6
T_REF = 1.0 / F_REF
T0 = 1e-9                       # first ref rising edge
RESET_CYCLES = 2                # ref cycles held in reset
EDGE = 20e-12                   # ideal sources' edges
TRIM_DELAY = 60e-12             # the logic's clock-to-output after a ref edge
TRIM0 = 31                      # 011111: the step to 32 changes every trim bit at one edge
V_AIM = float(os.environ.get("LOOP_V_AIM", "0.45"))     # band search at this share of vdd

# Compared edges. CI runs the specification's two-run form: ten cycles on transistors started in lock, then the
# steps, beside the model's settling from E_START through the same steps; LOOP_FORM=whole (make loop-whole)
# locks the transistors themselves from E_START first. At 22 lock cycles vctrl still moved 1.8 mV over the
# window at ff_m40c, N = 18 (2 mV allowed), so 24.
FORM = os.environ.get("LOOP_FORM", "two-run")
LOCK_CYCLES = int(os.environ.get("LOOP_CYCLES", "24"))
HELD_CYCLES = 11                # the two-run form's ten whole cycles on transistors started in lock
LOCK_WINDOW = 16
TAIL_CYCLES = 8                 # phase error, spur and power: the last cycles before the steps
PHASE_CYCLES = 5                # ref later by STEP_PS from the phase step's edge on
FREQ_CYCLES = 7                 # every ref period FREQ_DT_PS longer from the frequency step's edge on
TRIM_CYCLES = 4                 # trim +1 at the trim step's edge, and back two edges later


@dataclass
class Plan:
    lock: int                   # compared cycles before the steps

    @property
    def phase(self):
        return self.lock

    @property
    def freq(self):
        return self.lock + PHASE_CYCLES

    @property
    def trim_up(self):
        return self.freq + FREQ_CYCLES

    @property
    def trim_down(self):
        return self.trim_up + 2

    @property
    def compared(self):
        return self.trim_up + TRIM_CYCLES

    def shift(self, k):
        """How far compared edge k lies after its place on the unstepped reference, s."""
        phase = STEP_PS * 1e-12 if k >= self.phase else 0.0
        return phase + FREQ_DT_PS * 1e-12 * max(0, k - self.freq + 1)

    def own_share(self, k):
        """The reference's own share of e_k: minus the extra length of the interval that ends at edge k."""
        return -(self.shift(k) - self.shift(k - 1)) if k else 0.0


# Both steps are whole multiples of TSTEP and TSTEP_RETRY: a 3 ps step put the moved edges between grid points
# and the deck stopped on "timestep too small" (ss_105c, N = 18).
STEP_PS = 4.0
FREQ_DT_PS = 4.0                # 250 -> 249.75 MHz
TSTEP = os.environ.get("LOOP_TSTEP", "2p")      # 110 steps a cycle at 4.5 GHz
TSTEP_RETRY = "1p"

# Preset error of the first compared cycle, fb late; the loop_start row asks 10 ps or more. From 34 ps the
# five-stage ring was caught in a period-two state; make capture-range sets larger ones.
E_START = float(os.environ.get("LOOP_E_START_PS", "13")) * 1e-12
PROBE_CYCLES = 1

# make pll-settle: PLL mode from a free-running offset, then the hand-over to MDLL mode
PLL_CYCLES = int(os.environ.get("LOOP_PLL_CYCLES", "0"))
PLL_OFFSET = float(os.environ.get("LOOP_F_OFFSET", "0.02"))
MDLL_AFTER = int(os.environ.get("LOOP_MDLL_CYCLES", "12"))
PLL_E_HANDOVER = 40e-12

# capture runs outside CI (make cap-*) leave out the mismatch decks and the model
MISMATCH = os.environ.get("LOOP_MISMATCH", "1") != "0"
MODEL = os.environ.get("LOOP_MODEL", "1") != "0"

FREERUN_FROM = 1.5e-9           # bias and ring started: the period within 0.5 % of its final value (tt)
FREERUN_STOP = 3.5e-9           # four or more whole cycles down to 2 GHz
LOOP_NAMES = ["ref", "refg", "fbg", "ck_out", "vctrl", "fb", "ivdd", "pe_early", "pe_late"]


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def corner_vdd():
    return float(spice.env("SIGNOFF_VDD"))


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def prepare(work):
    """The run folder's include files: corner header, leaf cells, the top and the bench's top."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name, target in (("corner.spice", spice.corner_header()), ("cells.spice", spice.cells_netlist())):
        # signoff's own netlist can sit at this very path in the run folder: an include of itself would recurse
        if (work / name).resolve() != Path(target).resolve():
            (work / name).write_text(f".include {target}\n")
    (work / "top.spice").write_text("".join(f".include {p}\n" for p in TOP))
    return work


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in points) + ")"


def ref_points(edges, t_stop):
    """ref's ideal PWL: rising at each edge, falling half a reference period later."""
    pts = [(0.0, 0)]
    for t_r in edges:
        if t_r > t_stop:
            break
        for t, lo in ((t_r, 1), (t_r + T_REF / 2, 0)):
            pts += [(t - EDGE / 2, 1 - lo), (t + EDGE / 2, lo)]
    return pts


def stim(edges, t_stop, trim_steps=(), t_inj=None):
    """stim.spice: ref, the trim code (stepped at [(t, code), ...]) and inj_en (PLL mode until t_inj)."""
    lines = [f"vref refi 0 {pwl(ref_points(edges, t_stop))}"]
    for i in range(6):
        level = bits(TRIM0, 6)[i]
        if not trim_steps:
            lines.append(f"vt{i} t{i} 0 {{{level}*vdd}}")
            continue
        pts = [(0.0, level)]
        for t, code in trim_steps:
            pts += [(t, pts[-1][1]), (t + EDGE, bits(code, 6)[i])]
        lines.append(f"vt{i} t{i} 0 {pwl(pts)}")
    if t_inj is None:
        lines.append("vinj inj_en 0 {vdd}")
    else:
        lines.append(f"vinj inj_en 0 {pwl([(0.0, 0), (t_inj, 0), (t_inj + EDGE, 1)])}")
    return "\n".join(lines) + "\n"


def ref_edges(t_stop, shift=lambda k: 0.0):
    """ref's rising edges to t_stop; shift(k) moves edge k (k counted from the first, at T0)."""
    out, k = [], 0
    while T0 + k * T_REF <= t_stop + T_REF:
        out.append(T0 + k * T_REF + shift(k))
        k += 1
    return out


_STEP = [TSTEP]


def run_loop(work, tag, n, band, v_start, t_stop, edges, trim_steps=(), t_inj=None, cp_on=True):
    """One loop deck at TSTEP; a deck that stops on "timestep too small" runs again at TSTEP_RETRY, and so do
    the later decks of this bench run (the step changes the numerics, not the circuit or the check). At
    ff_m40c, N = 18 decks stopped at 2 ps as the PFD's up and dn rose together (reset). cp_on False holds the
    pump off through the run (inj_fit)."""
    work = prepare(work)
    (work / "stim.spice").write_text(stim(edges, t_stop, trim_steps, t_inj))
    t_rel = T0 + (RESET_CYCLES - 1) * T_REF + T_REF / 2 + 1.0e-9
    t_cp = t_rel + T_REF if cp_on else 2 * t_stop
    params = dict(ndiv=n, band=band, vstart=f"{v_start:.6f}", trel=f"{t_rel:.6g}", tcp=f"{t_cp:.6g}",
                  tstop=f"{t_stop:.6g}")
    expect = ["loop.dat", "mux.dat"]
    if _STEP[0] != TSTEP_RETRY:
        try:
            spice.run(spice.deck_params(DECK, dict(params, tstep=TSTEP)), work, tag, expect=expect)
            return TSTEP
        except spice.SimulationError:
            log = work / f"{tag}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if "timestep too small" not in text.lower():
                raise
            # the ngspice text stays in a log: signoff reads an ngspice error in the output as a failed run
            note(f"{work / tag}: stopped at a {TSTEP} step (see {log.with_suffix(f'.{TSTEP}.log')}); run again "
                 f"at {TSTEP_RETRY}")
            log.rename(log.with_suffix(f".{TSTEP}.log"))
        _STEP[0] = TSTEP_RETRY
    spice.run(spice.deck_params(DECK, dict(params, tstep=TSTEP_RETRY)), work, tag, expect=expect)
    return TSTEP_RETRY


def ring_point(n, band, vdd, vctrl, workdir, tag):
    """(mean vctrl, frequency) of the whole top free-running over FREERUN_FROM..FREERUN_STOP. The start-up
    kick moves vctrl by some mV in PLL mode, so the frequency is paired with the vctrl it ran at."""
    work = prepare(workdir)
    params = dict(ndiv=n, band=band, trim=TRIM0, vctrl=f"{vctrl:.5f}", tstop=f"{FREERUN_STOP:.4g}", tstep=TSTEP)
    spice.run(spice.deck_params(FREE_DECK, params), work, tag, expect=["ring.dat"])
    w = spice.read_wrdata(work / "ring.dat", ["fb", "vctrl"])
    rises = measure.crossings(w["time"], w["fb"], vdd / 2, "rise")
    rises = rises[rises > FREERUN_FROM]
    if len(rises) < 4:
        raise spice.SimulationError(f"band {band}: the ring did not oscillate ({len(rises)} edges)")
    sel = (w["time"] >= rises[0]) & (w["time"] <= rises[-1])
    return float(np.mean(w["vctrl"][sel])), (len(rises) - 1) / (rises[-1] - rises[0])


def preset(n, vdd, workdir):
    """Band and vctrl as the logic's band search and a vctrl offset would leave them: four binary steps
    toward N f_ref at V_AIM, the nearer of the last two bands, then two points of that band's curve.
    Returns the band, the bands' frequencies, and the two points."""
    target = n * F_REF
    v_aim = V_AIM * vdd
    band, step, seen = 8, 4, {}
    for _ in range(4):
        seen[band] = ring_point(n, band, vdd, v_aim, workdir, f"band{band}")
        band = band - step if seen[band][1] > target else band + step
        band = min(max(band, 0), 15)
        step = max(step // 2, 1)
    if band not in seen:
        seen[band] = ring_point(n, band, vdd, v_aim, workdir, f"band{band}")
    best = min(seen, key=lambda b: abs(seen[b][1] - target))
    f_start = target / (1 + E_START / T_REF)
    v1, f1 = seen[best]
    v2, f2 = ring_point(n, best, vdd, v1 + (0.03 if f_start > f1 else -0.03), workdir, f"slope{best}")
    if (f2 - f1) / (v2 - v1) <= 0:
        raise spice.SimulationError(f"band {best}: frequency does not rise with vctrl")
    return best, {b: f for b, (v, f) in seen.items()}, ((v1, f1), (v2, f2))


def line_v(points, f):
    """vctrl at which the line through two (vctrl, f) points reaches f."""
    (v1, f1), (v2, f2) = points
    return v1 + (f - f1) * (v2 - v1) / (f2 - f1)


# ------------------------------------------------------------------------------
# transistor run's measures
# ------------------------------------------------------------------------------

def mux_dip(work, vdd, t_from):
    """Worst excursion of the ring's mux output from its rail as each select window closes (finding R8), and
    the least time from the injected edge at the mux output to the close (V, s). Taken from 5 ps before to
    40 ps after each close: the injected edge passes mx 13-35 ps before it, and a window that opened 20 ps
    early read the edge itself as a 0.7 V excursion."""
    m = spice.read_wrdata(work / "mux.dat", ["sel", "selb", "mx"])
    closes = measure.crossings(m["time"], m["sel"], vdd / 2, "fall")
    closes = closes[closes > t_from]
    if len(closes) == 0:
        raise spice.SimulationError("no select window closed in the measured cycles")
    edges = np.sort(np.concatenate([measure.crossings(m["time"], m["mx"], vdd / 2, e) for e in ("rise", "fall")]))
    worst, margin = 0.0, np.inf
    for tc in closes:
        sel = (m["time"] >= tc - 5e-12) & (m["time"] <= tc + 40e-12)
        high = np.interp(tc, m["time"], m["mx"]) > vdd / 2
        dev = vdd - float(np.min(m["mx"][sel])) if high else float(np.max(m["mx"][sel]))
        worst = max(worst, dev)
        before = edges[edges < tc]
        if before.size:
            margin = min(margin, tc - before[-1])
    return worst, margin


def first_error(work, vdd, t_ring_start):
    """e_k of the first compared reference cycle (fbg minus refg, s)."""
    w = spice.read_wrdata(work / "loop.dat", LOOP_NAMES)
    refg = measure.crossings(w["time"], w["refg"], vdd / 2, "rise")
    fbg = measure.crossings(w["time"], w["fbg"], vdd / 2, "rise")
    refg = refg[refg > t_ring_start + T_REF / 2]
    if len(refg) < 1:
        raise spice.SimulationError("the probe run has no compared reference edge")
    return float(measure.edge_errors(refg, fbg)[0])


def mismatch(vdd, workdir):
    """pump.Shifts of the pfd + cp balance and the paths over the pump bench's fixed seeds (mc = 1), ps."""
    sh = pump.mismatch_shifts(vdd, prefix=f"{workdir}/")
    note(f"mc = 0: pfd + cp balance {sh.mc0['bal']:+.3f} ps, paths {sh.mc0['paths']:+.3f} ps; shifts "
         "pump/paths/total (ps): " + "; ".join(f"{sd}: {p:+.2f}/{q:+.2f}/{t:+.2f}" for sd, p, q, t in
                                              zip(pump.MC_SEEDS, sh.pump, sh.paths, sh.total)))
    return sh


def bw_fit_mhz(fit):
    """The -3 dB point of the fitted recursion, MHz; f_ref/2 for a fit that stays above -3 dB up to there. An
    unstable fit has no bandwidth and fails the run."""
    bw = loopdesign.fit_bw_hz(fit.g_c, fit.g_p, F_REF)
    if bw is not None:
        return bw / 1e6
    roots = np.roots([1.0, -(1.0 - fit.g_c - fit.g_p), -fit.g_p])
    if np.max(np.abs(roots)) >= 1.0:
        raise spice.SimulationError(f"the fitted loop (g_c {fit.g_c:.3f}, g_p {fit.g_p:.3f}) is unstable")
    note(f"the fitted response stays above -3 dB up to f_ref/2: bw_fit_mhz printed as {F_REF / 2e6:g}")
    return F_REF / 2e6


def emit_cpu_split(work):
    """ngspice CPU of this run by part: presets, probe, main deck, mismatch decks, the model's fits (s)."""
    parts = {"preset": 0.0, "probe": 0.0, "mismatch": 0.0, "pump": 0.0, "main": 0.0}
    for path, cpu, _ in spice.RUNS:
        rel = Path(path).relative_to(work).parts
        key = rel[0] if len(rel) > 1 and rel[0] in parts else "main"
        parts[key] += cpu
    for key, cpu in parts.items():
        spice.emit(f"cpu_{key}_s", cpu, "{:.1f}")


# ------------------------------------------------------------------------------
# the model at this corner
# ------------------------------------------------------------------------------

# The injection's own pull: the whole top with the pump held off (cp_en low) and vctrl at the lock preset, each
# reference edge moved by its own DITHER_PS (whole multiples of both time steps). The gap g_k (fb's N-th edge
# against ref, as the ring alone would make it) gives the skew the PFD sees, e_k = E + (1 + a)(g_k - G), and a
# share b of it stays in the next injection (the conditioner's delay, the ring's memory):
#     g_k = G + (delta_{k-1} - delta_k) + b (g_{k-1} - G).
DITHER_PS = (0, 0, 0, 4, 0, -4, 0, -4, 4, 0, 4, -4, 0)
INJ_SKIP = 2                    # compared edges after the start left out of the fit


def inj_fit(work, n, band, vdd, v_lock):
    """a, b and G (s) of the injection's pull from the pump-off deck at vctrl v_lock (see DITHER_PS)."""
    work = prepare(work)
    t_ring_start = T0 + RESET_CYCLES * T_REF
    t_stop = t_ring_start + len(DITHER_PS) * T_REF + 0.3e-9
    first = RESET_CYCLES + 1
    edges = ref_edges(t_stop, lambda k: DITHER_PS[k - first] * 1e-12 if first <= k < first + len(DITHER_PS) else 0.0)
    # the main deck's retry at TSTEP_RETRY holds here too: a stop at 2 ps is numerics, not a failed fit
    run_loop(work, "loop", n, band, v_lock, t_stop, edges, cp_on=False)
    w = spice.read_wrdata(work / "loop.dat", LOOP_NAMES)
    refg = measure.crossings(w["time"], w["refg"], vdd / 2, "rise")
    fbg = measure.crossings(w["time"], w["fbg"], vdd / 2, "rise")
    refg = refg[refg > t_ring_start + T_REF / 2]
    if len(refg) != len(DITHER_PS):
        raise spice.SimulationError(f"injection deck: {len(refg)} compared edges, {len(DITHER_PS)} expected")
    e = measure.edge_errors(refg, fbg)
    d = np.array(DITHER_PS) * 1e-12
    k = np.arange(INJ_SKIP, len(e))
    # e_k = E (1 - b) + (1 + a)(delta_{k-1} - delta_k) + b e_{k-1}
    x, *_ = np.linalg.lstsq(np.column_stack([np.ones(len(k)), d[k - 1] - d[k], e[k - 1]]), e[k], rcond=None)
    a, b = x[1] - 1.0, x[2]
    e_mid = x[0] / (1.0 - b)
    resid = e[k] - np.column_stack([np.ones(len(k)), d[k - 1] - d[k], e[k - 1]]) @ x
    note(f"injection deck at vctrl {v_lock * 1e3:.2f} mV, pump off: e_k (ps) {' '.join(f'{v * 1e12:.2f}' for v in e)}; "
         f"a {a:+.4f}, b {b:+.4f}, E {e_mid * 1e12:.2f} ps, residual {np.sqrt(np.mean(resid ** 2)) * 1e12:.3f} ps rms")
    return dict(a=float(a), b=float(b), g0=float(e_mid), resid=float(np.sqrt(np.mean(resid ** 2))))


def model_params(path, band, points, vdd, pump_fit, corner, inj=None):
    """The model's parameter file: the ring a line through the two free-running points of the locked band,
    the pump's currents and its charge a cycle against the skew, the filter at the corner's spreads and the
    R bypass from the filter's deck, and the injection's pull (inj_fit)."""
    params = mf.header_params(Path(spice.corner_header()).read_text())
    text = Path(spice.cells_netlist()).read_text()
    (v1, f1), (v2, f2) = points
    k = (f2 - f1) / (v2 - v1)
    v_mid = V_AIM * vdd
    f_mid = f1 + k * (v_mid - v1)
    c2 = mf.element_value(text, "lpf", "C2", params) + params.get("cwire", 0.0)
    rows = [
        f"# model parameters at {corner}, written by benches/loop.py from this run's ngspice decks",
        f"# ring: band {band} free-running in the whole top at trim {TRIM0} (held through the run), a line",
        f"# through {v1:.5f} V, {f1:.6g} Hz and {v2:.5f} V, {f2:.6g} Hz; the comparator's window is not used",
        f"f_band_{band:<4} {f_mid:.7g}",
        f"kv          {k / f_mid:.7g}",
        "s_trim      0",
        "tc          0",
        f"vdd         {vdd:.7g}",
        f"vmid_frac   {V_AIM:.7g}",
        f"vl_frac     {mf.VL:.7g}",
        f"vh_frac     {mf.VH:.7g}",
        "hyst        0.005",
        "# pump (held states at vmid, the model bench's deck) and filter (spice/lpf.sp at the corner)",
        f"i_cp        {pump_fit['mdll']:.7g}",
        f"cp_pll_div  {pump_fit['mdll'] / pump_fit['pll']:.7g}",
        f"r1          {mf.element_value(text, 'lpf', 'R1', params):.7g}",
        f"c1          {mf.element_value(text, 'lpf', 'C1', params):.7g}",
        f"c2          {c2:.7g}",
        f"i_leak      {pump_fit['leak']:.7g}",
        "g_p         0",
        "# the phase window (the model bench fits it from benches/pwin.py): loop_tb runs no logic and reads no flag",
        "pe_window   10e-12",
        f"# R bypass from the filter's deck at vmid (C_tot there {pump_fit['bypass']['c_tot'] * 1e15:.1f} fF)",
        f"r_byp       {pump_fit['bypass']['r']:.7g}",
        "# PFD and pump: net charge a cycle against fbg - refg (the pump's transient deck, vctrl at vmid)",
        f"cpq_points  {len(pump_fit['qe_skew'])}",
    ]
    for i, (e, q) in enumerate(zip(pump_fit["qe_skew"], pump_fit["qe_q"])):
        rows += [f"cpq_e_{i:<5} {e:.7g}", f"cpq_q_{i:<5} {q:.7g}"]
    if inj is not None:
        rows += ["# injection's pull (the whole top with the pump off, reference edges dithered)",
                 f"inj_a       {inj['a']:.7g}", f"inj_b       {inj['b']:.7g}", f"inj_g0      {inj['g0']:.7g}"]
    Path(path).write_text("\n".join(rows) + "\n")
    c_tot = mf.element_value(text, "lpf", "C1", params) + c2
    return k, c_tot


def main_edges(plan, t_ring_start):
    """ref's rising edges of a main run with this plan, and the run's stop time."""
    t_stop = t_ring_start + plan.compared * T_REF + plan.shift(plan.compared) + 0.3e-9
    first = RESET_CYCLES + 1
    return ref_edges(t_stop, lambda k: plan.shift(k - first) if k >= first else 0.0), t_stop


def model_run(work, n, band, points, vdd, pump_fit, e0, v_lock):
    """The model (model/mdll_cycle.sv) from the preset that gives a first error e0, LOCK_CYCLES to lock, then
    the same steps as the transistors; the injection's pull measured at v_lock first. Returns e_k (s) and
    vctrl (V) at the compared edges, the model's g_c."""
    corner = spice.env("SIGNOFF_CORNER")
    plan = Plan(LOCK_CYCLES)
    params = work / "loop_params.txt"
    inj = inj_fit(work / "inj", n, band, vdd, v_lock)
    k, c_tot = model_params(params, band, points, vdd, pump_fit, corner, inj)
    v_start = line_v(points, n / (T_REF + e0))
    g_c = n * pump_fit["mdll"] * k / (n * F_REF) ** 2 / c_tot
    edges, _ = main_edges(plan, T0 + RESET_CYCLES * T_REF)
    (work / "edges.txt").write_text("".join(f"{t:.12e}\n" for t in edges))
    vvp = work / "loop_tb.vvp"
    files = [str(p) for p in modelbench.MODEL] + [str(LOOP_TB)]
    proc = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "loop_tb", "-o", str(vvp)] + files,
                          capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise spice.SimulationError(f"iverilog failed on loop_tb: {(proc.stderr or proc.stdout).strip()}")
    temp = mf.header_params(Path(spice.corner_header()).read_text())["temp"]
    text = modelbench.run_vvp(vvp, work, "loop_model", [
        f"+params={params}", f"+edges={work / 'edges.txt'}", f"+ndiv={n}", f"+band={band}", f"+trim={TRIM0}",
        f"+start_edge={RESET_CYCLES}", f"+vstart={v_start:.7f}", f"+temp={temp:g}"])
    res = mf.parse_results(text, "loop", ("compared", "edge_errors"))
    rows = [line.split() for line in text.splitlines() if line.startswith("EK ")]
    if int(res["compared"]) != len(rows) or len(rows) < plan.compared:
        raise spice.SimulationError(f"the model compared {len(rows)} edges, {plan.compared} expected")
    if int(res["edge_errors"]):
        raise spice.SimulationError(f"the model lost or gained {int(res['edge_errors'])} edges")
    e = np.array([float(r[2]) * 1e-12 for r in rows[:plan.compared]])
    vc = np.array([float(r[3]) for r in rows[:plan.compared]])
    return plan, edges[RESET_CYCLES + 1:RESET_CYCLES + 1 + plan.compared], e, vc, g_c


# ------------------------------------------------------------------------------
# make pll-settle
# ------------------------------------------------------------------------------

def main_pll(n, vdd, work, t_start):
    """PLL mode from a free-running offset of PLL_OFFSET, then the hand-over."""
    target = n * F_REF
    band, seen, points = preset(n, vdd, work / "preset")
    f_start = target * (1 + PLL_OFFSET)
    v1, f1 = ring_point(n, band, vdd, V_AIM * vdd, work / "preset", f"pll{band}")
    kvco = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    v_start = v1 + (f_start - f1) / kvco
    v2, f2 = ring_point(n, band, vdd, v_start, work / "preset", f"pll{band}b")
    v_start = v2 + (f_start - f2) / kvco
    note(f"PLL mode: band {band}, vctrl preset {v_start * 1e3:.1f} mV for {PLL_OFFSET * 100:+.1f} % "
         f"(free-running {f2 / 1e9:.4f} GHz at {v2 * 1e3:.1f} mV; K_VCO {kvco / 1e9:.3f} GHz/V)")
    t_ring_start = T0 + RESET_CYCLES * T_REF
    t_inj = t_ring_start + (PLL_CYCLES + 1) * T_REF + TRIM_DELAY
    n_cmp = PLL_CYCLES + MDLL_AFTER
    t_stop = t_ring_start + n_cmp * T_REF + 0.3e-9
    tstep = run_loop(work, "loop", n, band, v_start, t_stop, ref_edges(t_stop), t_inj=t_inj)
    w = spice.read_wrdata(work / "loop.dat", LOOP_NAMES)
    t = w["time"]
    refg = measure.crossings(t, w["refg"], vdd / 2, "rise")
    fbg = measure.crossings(t, w["fbg"], vdd / 2, "rise")
    out = measure.crossings(t, w["ck_out"], vdd / 2, "rise")
    refg = refg[refg > t_ring_start + T_REF / 2]
    e = measure.edge_errors(refg, fbg)
    vc = np.interp(refg, t, w["vctrl"])
    counts = measure.counts_per_ref(out, refg)
    np.savetxt(work / "e_k.csv", np.column_stack([refg, e, vc]), delimiter=",", header="t_s,e_k_s,vctrl_v",
               comments="")
    e_pll = e[:PLL_CYCLES]
    settled = measure.settle_index(e_pll, PLL_E_HANDOVER)
    note(f"e_k in PLL mode (ps): {' '.join(f'{x * 1e12:.1f}' for x in e_pll)}")
    note(f"e_k after the hand-over (ps): {' '.join(f'{x * 1e12:.2f}' for x in e[PLL_CYCLES:])}")
    note(f"vctrl at ref edges (mV): {' '.join(f'{x * 1e3:.1f}' for x in vc)}")
    note(f"output edges per reference cycle: {' '.join(str(int(c)) for c in counts)} (N = {n})")
    # the output's phase against ref is not known ahead here, so the count is checked as a total over the
    # MDLL cycles: a boundary edge moves between two periods and leaves the total exact
    after = counts[PLL_CYCLES:]
    spice.emit("pll_settle_cycles", settled if settled is not None else PLL_CYCLES)
    spice.emit("pll_e_handover_ps", abs(float(e_pll[-1])) * 1e12)
    spice.emit("pll_peak_ps", float(np.max(np.abs(e_pll))) * 1e12)
    spice.emit("handover_count_errors", abs(int(np.sum(after)) - n * len(after)))
    spice.emit("handover_e_last_ps", abs(float(e[-1])) * 1e12)
    spice.emit("preset_band", band)
    spice.emit("tstep_ps", float(tstep.rstrip("p")))
    spice.emit_times(t_start)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def main():
    n = int(float(spice.env("SIGNOFF_NDIV")))
    vdd = corner_vdd()
    work = spice.run_dir()
    t_start = time.time()
    if PLL_CYCLES:
        return main_pll(n, vdd, work, t_start)
    if FORM not in ("two-run", "whole"):
        raise spice.SimulationError(f"LOOP_FORM={FORM}: two-run or whole")
    two_run = FORM == "two-run"
    plan = Plan(HELD_CYCLES if two_run else LOCK_CYCLES)

    # mismatch decks and the model's pump fit: beside the loop, one process more
    side = ThreadPoolExecutor(max_workers=1)
    mc_runs = side.submit(mismatch, vdd, "mismatch") if MISMATCH else None
    pump_runs = side.submit(modelbench.pump_fit, vdd, cycle=True) if MODEL else None

    # presets
    band, seen, points = preset(n, vdd, work / "preset")
    kvco = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    # two-run: started in lock, at the pfd + cp balance of the pump bench's deck (mc = 0)
    if two_run and (mc_runs is None or pump_runs is None):
        raise spice.SimulationError("the two-run form needs the mismatch decks and the model: LOOP_MISMATCH=0 and "
                                    "LOOP_MODEL=0 need LOOP_FORM=whole")
    e_aim = mc_runs.result().mc0["bal"] * 1e-12 if two_run else E_START
    v_start = line_v(points, n * F_REF / (1 + e_aim / T_REF))
    note(f"preset band {band} for N {n}: " + ", ".join(f"b{b} {f / 1e9:.4f} GHz" for b, f in sorted(seen.items()))
         + f"; K_VCO {kvco / 1e9:.3f} GHz/V; vctrl preset {v_start * 1e3:.1f} mV for a first error of "
         f"{e_aim * 1e12:.2f} ps")

    # probe: the first compared cycle from this preset, then one secant step toward the aim
    t_ring_start = T0 + RESET_CYCLES * T_REF
    t_probe = t_ring_start + (PROBE_CYCLES + 0.5) * T_REF
    run_loop(work / "probe", "loop", n, band, v_start, t_probe, ref_edges(t_probe))
    e1 = first_error(work / "probe", vdd, t_ring_start)
    v_probe = v_start
    v_start = v_probe + (e1 - e_aim) / (T_REF * kvco / (n * F_REF))
    note(f"probe from vctrl {v_probe * 1e3:.2f} mV: first error {e1 * 1e12:.1f} ps; vctrl preset moved to "
         f"{v_start * 1e3:.2f} mV")

    # main run: lock (whole) or cycles held in lock (two-run), the phase step, the frequency step, trim steps
    edges, t_stop = main_edges(plan, t_ring_start)
    first = RESET_CYCLES + 1
    trim_steps = [(edges[first + plan.trim_up] + TRIM_DELAY, TRIM0 + 1),
                  (edges[first + plan.trim_down] + TRIM_DELAY, TRIM0)]
    tstep = run_loop(work, "loop", n, band, v_start, t_stop, edges, trim_steps)
    w = spice.read_wrdata(work / "loop.dat", LOOP_NAMES)
    t = w["time"]
    half = vdd / 2
    refg = measure.crossings(t, w["refg"], half, "rise")
    fbg = measure.crossings(t, w["fbg"], half, "rise")
    out = measure.crossings(t, w["ck_out"], half, "rise")

    # injection path: in reset the mux passes ref, so each ref edge runs the injected edge's own path to
    # ck_out; its delay and polarity name the injected output edge of every locked cycle
    t_last_reset = T0 + (RESET_CYCLES - 1) * T_REF
    probe = refg[(refg > t_last_reset - T_REF / 4) & (refg < t_last_reset + T_REF / 4)]
    if len(probe) != 1:
        raise spice.SimulationError("no reference edge in the last reset cycle")
    out_fall = measure.crossings(t, w["ck_out"], half, "fall")
    nxt_r = out[out > probe[0]][:1]
    nxt_f = out_fall[out_fall > probe[0]][:1]
    if not len(nxt_r) or not len(nxt_f):
        raise spice.SimulationError("ck_out did not follow ref during reset")
    inj_pol = "rise" if nxt_r[0] < nxt_f[0] else "fall"
    inj_delay = min(nxt_r[0], nxt_f[0]) - probe[0]
    out_inj = out if inj_pol == "rise" else out_fall
    note(f"injection path ref -> ck_out: {inj_delay * 1e12:.1f} ps, arriving as a {inj_pol} edge")

    # compared cycles: ref edges after the start edge
    refg_all = refg[refg > t_ring_start + T_REF / 2]
    if len(refg_all) != plan.compared:
        raise spice.SimulationError(f"{len(refg_all)} compared reference edges, {plan.compared} expected")
    e_all = measure.edge_errors(refg_all, fbg)
    vc_all = np.interp(refg_all, t, w["vctrl"])
    t_out = T_REF / n
    count_offset = (inj_delay + (t_out / 2 if inj_pol == "rise" else 0.0)) % t_out
    counts_all = measure.counts_per_ref(out, refg_all, offset=count_offset)
    np.savetxt(work / "e_k.csv", np.column_stack([refg_all, e_all, vc_all]), delimiter=",",
               header="t_s,e_k_s,vctrl_v", comments="")
    note(f"e_k (ps): {' '.join(f'{x * 1e12:.2f}' for x in e_all)}")
    note(f"vctrl at ref edges (mV): {' '.join(f'{x * 1e3:.2f}' for x in vc_all)}")
    note(f"counts per reference cycle: {' '.join(str(int(c)) for c in counts_all)}")

    # the cycles before the steps: the lock criterion (whole) or the held cycles' own check (two-run)
    refg_l, e_l, vc_l = refg_all[:plan.lock], e_all[:plan.lock], vc_all[:plan.lock]
    st = measure.lock_status(refg_l, e_l, vc_l, counts_all[:plan.lock - 1], n,
                             window=plan.lock - 1 if two_run else LOCK_WINDOW)
    last = refg_l[-(TAIL_CYCLES + 1):]
    out_last = out[(out >= last[0]) & (out < last[-1])]
    inj_last = out_inj[(out_inj >= last[0] - T_REF / 4) & (out_inj < last[-1] + inj_delay + T_REF / n)]
    phase_err = abs(float(np.mean(measure.phase_error(inj_last, last[:-1], n, delay=inj_delay))))
    # phase window flags (spice/pwin.sp) read 1 ns after each compared ref edge before the steps: none in lock
    # (the whole form counts the lock criterion's window only: its first cycles settle from E_START, outside it)
    pe_edges = refg_l if two_run else refg_l[-LOCK_WINDOW:]
    pe_read = [(np.interp(x + 1e-9, t, w["pe_early"]) > half, np.interp(x + 1e-9, t, w["pe_late"]) > half)
               for x in pe_edges]
    pe_set = [a or b for a, b in pe_read]
    note("pe_early/pe_late 1 ns after the compared ref edges before the steps: "
         + " ".join(f"{int(a)}{int(b)}" for a, b in pe_read))
    spur = measure.spur_dbc(out_last, n)
    sel = (t >= last[0]) & (t <= last[-1])
    power = -np.trapezoid(w["ivdd"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd

    # the correction's sign: after the phase step (fb early) vctrl must fall, after the frequency step too
    sign_errors = int(vc_all[plan.phase + 1] >= vc_all[plan.phase]) + int(vc_all[plan.freq + 1] >= vc_all[plan.freq])

    # g_c and g_p over the cycles before the trim steps; the reference's own share of e_k taken out
    phase_k = np.array([plan.own_share(k) for k in range(plan.compared)])
    fit = measure.loop_gains(e_all[1:plan.trim_up], phase_k[1:plan.trim_up], offset=True)

    # drift tracking's trim steps in lock
    trim_counts = counts_all[plan.trim_up:]
    trim_edge_errors = int(np.sum(np.abs(trim_counts - n)))
    trim_peak = float(np.max(np.abs(e_all[plan.trim_up + 1:])))
    note(f"trim {TRIM0} -> {TRIM0 + 1} at compared edge {plan.trim_up}, back at {plan.trim_down}: counts "
         f"{' '.join(str(int(c)) for c in trim_counts)}; e_k after the step (ps) "
         f"{' '.join(f'{x * 1e12:.2f}' for x in e_all[plan.trim_up + 1:])}")
    note(f"{'held cycles' if two_run else 'lock'}: {st}".replace("=", ": "))
    note(f"fit over compared cycles 1..{plan.trim_up - 1}, phase step {STEP_PS} ps at edge {plan.phase}, periods "
         f"{FREQ_DT_PS} ps longer from edge {plan.freq}: g_c {fit.g_c:.4f}, g_p {fit.g_p:.4f}, static error "
         f"{fit.e_inf * 1e12:.3f} ps, residual {fit.residual_rms * 1e12:.3f} ps rms, {fit.equations} equations")

    # the model: settling from E_START to lock, then the same steps
    model = None
    if pump_runs is not None:
        e_first = E_START if two_run else float(e_all[0])
        mplan, m_edges, e_mod, vc_mod, g_c_model = model_run(work, n, band, points, vdd, pump_runs.result(), e_first, v_start)
        note(f"model e_k (ps): {' '.join(f'{x * 1e12:.2f}' for x in e_mod)}")
        m_st = measure.lock_status(m_edges[:mplan.lock], e_mod[:mplan.lock], vc_mod[:mplan.lock],
                                   np.full(mplan.lock - 1, n), n, window=LOCK_WINDOW)
        note(f"model lock: {m_st}".replace("=", ": "))
        model = (mplan, e_mod, m_st, g_c_model)

    if two_run:
        spice.emit("locked_model", 1 if model[2].locked else 0)
        spice.emit("held_locked", 1 if st.locked else 0)
        spice.emit("sign_errors", sign_errors)
        spice.emit("locked", 1 if model[2].locked and st.locked and not sign_errors else 0)
        spice.emit("start_err_ps", float(np.max(np.abs(model[1][:4]))) * 1e12)
    else:
        spice.emit("locked", 1 if st.locked and not sign_errors else 0)
        spice.emit("start_err_ps", float(np.max(np.abs(e_l[:4]))) * 1e12)
        spice.emit("sign_errors", sign_errors)
    spice.emit("pe_flag_cycles", int(sum(pe_set)), "{:d}")
    spice.emit("g_c", fit.g_c)
    spice.emit("g_p", fit.g_p)
    spice.emit("bw_fit_mhz", bw_fit_mhz(fit))
    spice.emit("fit_static_ps", fit.e_inf * 1e12)
    spice.emit("fit_residual_ps", fit.residual_rms * 1e12)
    spice.emit("phase_err_mc0_ps", phase_err * 1e12)
    spice.emit("spur_mc0_dbc", spur)
    if mc_runs is not None:
        sh = mc_runs.result()
        worst = max(abs(x) for x in sh.total)
        spice.emit("phase_err_ps", phase_err * 1e12 + worst)
        spice.emit("spur_dbc", 20 * np.log10(10 ** (spur / 20) + n * F_REF * worst * 1e-12))
        spice.emit("pump_mc_shift_ps", max(abs(x) for x in sh.pump))
        spice.emit("paths_mc_shift_ps", max(abs(x) for x in sh.paths))
        spice.emit("mc_shift_ps", worst)
        # over the seeds: the shift's mean and sample sigma, and the spur at |mean| + 3 sigma (finding U3;
        # make loop-mc runs 50 seeds)
        mean, sigma = float(np.mean(sh.total)), float(np.std(sh.total, ddof=1))
        spice.emit("mc_seeds", len(sh.total), "{:d}")
        spice.emit("mc_mean_ps", mean)
        spice.emit("mc_sigma_ps", sigma)
        spice.emit("spur_3sigma_dbc", 20 * np.log10(10 ** (spur / 20) + n * F_REF * (abs(mean) + 3 * sigma) * 1e-12))
    else:
        note("LOOP_MISMATCH=0: no mismatch decks, so no phase_err_ps or spur_dbc (capture runs outside CI)")
    spice.emit("power_mw", power * 1e3)
    spice.emit("trim_edge_errors", trim_edge_errors)
    spice.emit("trim_peak_ps", trim_peak * 1e12)

    # the model against the transistors on each step: each series from the edge before its step
    if model is not None:
        mplan, e_mod = model[0], model[1]
        for name, t_at, m_at, length in (("agree_phase_pct", plan.phase, mplan.phase, PHASE_CYCLES),
                                         ("agree_freq_pct", plan.freq, mplan.freq, FREQ_CYCLES)):
            spice.emit(name, measure.step_agreement(e_all[t_at - 1:t_at + length], e_mod[m_at - 1:m_at + length],
                                                    1, length))
        spice.emit("model_g_c", model[3])
        # the model's own e_k fitted as the transistors' are, over the same cycles: those before the trim steps,
        # as many lock cycles before the phase step
        skip = mplan.lock - plan.lock
        m_phase = np.array([mplan.own_share(k) for k in range(mplan.compared)])
        m_fit = measure.loop_gains(e_mod[1 + skip:mplan.trim_up], m_phase[1 + skip:mplan.trim_up], offset=True)
        note(f"model fit over compared cycles {1 + skip}..{mplan.trim_up - 1}: g_c {m_fit.g_c:.4f}, g_p "
             f"{m_fit.g_p:.4f}, static error {m_fit.e_inf * 1e12:.3f} ps, residual {m_fit.residual_rms * 1e12:.3f} ps "
             f"rms")
        spice.emit("gc_model", m_fit.g_c)
        spice.emit("gp_model", m_fit.g_p)
        spice.emit("gc_ratio", m_fit.g_c / fit.g_c)
    else:
        note("LOOP_MODEL=0: no model run, so no agree_phase_pct or agree_freq_pct (capture runs outside CI)")
    side.shutdown()

    spice.emit("preset_band", band)
    spice.emit("tstep_ps", float(tstep.rstrip("p")))
    dip, close_margin = mux_dip(work, vdd, last[0])
    spice.emit("mux_dip_mv", dip * 1e3)
    spice.emit("mux_close_margin_ps", close_margin * 1e12)
    emit_cpu_split(work)
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
