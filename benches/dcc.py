# ==============================================================================
# dcc.py                Duty-cycle corrector, buffer and detector bench
# ==============================================================================
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from luarin import measure, spice  # noqa: E402

SEEDS = list(range(1, 1 + int(os.environ.get("DCC_SEEDS", "10"))))   # fixed seeds 1..10 (make dcc-50: 50)
FREQS_GHZ = (3.5, 4.5)
DUTY_STEPS = (0.40, 0.60, 0.50)
EDGE_S = 5e-12                 # the ideal PWL's edges, ahead of the transistor driver
DECKS = {k: Path(__file__).resolve().parent / f"dcc_{k}.sp" for k in ("cal", "release", "loop")}

# open-loop sweep (mc = 0)
CAL_VC = [0.20 + 0.025 * k for k in range(13)]
CAL_DWELL = 6                  # cycles a point, duty over the last 4
RANGE_SPAN = (0.25, 0.45)      # where the pump's I1/I2 stays within about 1 %

# preset-and-release runs (mc = 1): vcont preset through a switch, then free on C1; two points a step
# Holds of 1 to 3 cycles and 2 to 5 free cycles gave rest points within 0.03 % of each other.
BRACKET_V = 0.012              # 8 mV sent a tt seed's rest point outside its presets on the slvt corrector
WARMUP = 2                     # extra cycles on the first point, after the operating point
WARMUP_NOMINAL = 24            # the same after a ramped start, where a seed's operating point fails
START_S = 20e-9                # start-up from 0 V to the mc = 0 state (dcc_release.sp, job 1)
HOLD = 1                       # cycles with the presets on
FREE = 3                       # cycles free; drift and duty over the last FREE - 1, two rising edges

# ramped start (uic 1): supplies up over RAMP_S, the detector's bias gates held at the mc = 0 state until
# the clock starts RAMP_HOLD_S later
RAMP_S = 2e-9                  # 0.5 ns stopped the bias block's start-up at ff_m40c (timestep too small)
RAMP_HOLD_S = 0.5e-9

# presets switch over PRESET_EDGE_S, where the input clock is quiet for 40 to 60 % duty: on at 0.15 T, off at
# 0.8 T, the level moved at 0.9 T of the cycle before
PRESET_EDGE_S = 10e-12
PRESET_ON, PRESET_OFF, PRESET_MOVE = 0.15, -0.2, -0.1

# recovery from vcont at a rail, seed 1, 4.5 GHz: 40 % input from 0 V and 60 % from vdd, the rest points
# farthest from each rail. The loop runs free from a ladder of presets, 100 mV apart from the rail and 50 mV
# apart within 100 mV of the open-loop guess and up to 60 mV past it, and the time to the rest point is the
# integral of dv / drift along it. A whole transient from each rail (DCC_RECOVER_TRAN=1, outside CI) costs
# about 2 CPU-s a ns for 100-150 ns. It took 86 ns at tt (40 % from 0 V; ladder 72 ns) and 94 and 85 ns at ss,
# -40 C, 0.665 V (ladder 67 and 78 ns): the dump node's follower lags vcont on the way, which the ladder's
# presets do not.
RECOVER_SEED = 1
RECOVER_F_GHZ = 4.5
RECOVER_STEPS_V = (0.10, 0.05)
RECOVER_NEAR_V = 0.10
RECOVER_PAST_V = 0.06          # seeds' rest points lay within 20 mV of the guess
RECOVER_BAND = 0.01            # duty within 1 % of the rest point's
RECOVER_WARMUP = 8             # cycles at the rail after the ramped start
RECOVER_NS = 150.0             # whole transient: free run after the release
RECOVER_TAIL = 20              # whole transient: cycles of the final duty

# settling: a first-order loop takes tau x ln(20 % / 0.25 %) after the 40 -> 60 % step
SETTLE_BAND = 0.0025
SETTLE_STEP = 0.20

# closed-loop transient (DCC_LOOP_CHECK=1, outside CI): the worst seed of each frequency, 40 -> 60 %
CL_LEAD = 16                   # cycles at 40 % from the seed's rest point
CL_TAUS = 6                    # 60 % step: 20 % x e^-6 = 0.05 %


def corner_values():
    """vdd and c_spread as the corner header sets them (the last .param wins)."""
    vals = {}
    for line in Path(spice.corner_header()).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    vals[k.strip().lower()] = v.strip()
    return float(vals["vdd"]), float(vals.get("c_spread", "1"))


def header_without_seed(workdir):
    """The corner header less its .option seed, for decks that set the seed with setseed.

    mc_source re-reads the deck and with it any .option seed, which would reseed every pass alike.
    """
    text = Path(spice.corner_header()).read_text()
    out = []
    for line in text.splitlines():
        if line.strip().lower().startswith(".option"):
            line = re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if not line.split()[1:]:
                continue
        out.append(line)
    path = Path(workdir) / "header_noseed.spice"
    path.write_text("\n".join(out) + "\n")
    return path


# ------------------------------------------------------------------------------
# deck inputs
# ------------------------------------------------------------------------------

def bias_block():
    """The bias block at trim code 32 and its loads, as benches/dcc_release.sp holds them."""
    lines = DECKS["release"].read_text().splitlines()
    i = lines.index("* bias block at trim code 32, own supply; static code levels need no driver")
    j = lines.index("Nlcm ibcmp ibcmp 0 0 nmos_lvt nfin=4")
    return "\n".join(lines[i:j + 1]) + "\n"


def deck_inputs(wd, header, netlist, **files):
    """corner.spice and cells.spice (one .include each) and the generated input files (name: text) in wd."""
    (wd / "corner.spice").write_text(f".include {header}\n")
    (wd / "cells.spice").write_text(f".include {netlist}\n")
    for name, text in files.items():
        (wd / f"{name}.inc").write_text(text)


def control_sets(text, values):
    """The deck text with each control variable's `set NAME = ...` line given its value; a name the deck
    does not set raises SimulationError."""
    for name, value in values.items():
        text, n = re.subn(rf"^(\s*set {name} = ).*$", lambda m: m.group(1) + str(value), text, count=1, flags=re.M)
        if n != 1:
            raise spice.SimulationError(f"the deck has no control line 'set {name} = ...'")
    return text


def pwl_clock(period, segments):
    """PWL points: segments = [(duty, t_start, t_end)], rising edges 1 ps after multiples of period."""
    pts = [(0.0, 0.0)]
    for duty, t0, t1 in segments:
        for n in range(int(round(t0 / period)), int(round(t1 / period))):
            tr = n * period + 1e-12
            tf = tr + duty * period
            pts += [(tr, 0.0), (tr + EDGE_S, 1.0), (tf, 1.0), (tf + EDGE_S, 0.0)]
    return "vsrc src 0 pwl(" + " ".join(f"{t:.9e} {{{v}*vdd}}" for t, v in pts) + ")\n"


def pwl_levels(name, node, levels, period):
    """A PWL stair: levels = [(t_start, t_end, value)], each step a PRESET_EDGE_S ramp from PRESET_ON periods
    after its start, where the input clock is quiet. No point lies at the run's end: a breakpoint a rounding
    away from tstop made ngspice write the last time twice with different values."""
    pts = []
    for k, (t0, t1, v) in enumerate(levels):
        if k:
            ts = t0 + PRESET_ON * period
            pts += [(ts, levels[k - 1][2]), (ts + PRESET_EDGE_S, v)]
        else:
            pts.append((0.0, v))
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in pts) + ")\n"


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------

def window(w, t0, t1):
    i0 = max(int(np.searchsorted(w["time"], t0)) - 1, 0)
    i1 = int(np.searchsorted(w["time"], t1)) + 1
    return w["time"][i0:i1], w["ck_out"][i0:i1]


def duty(w, th, t0, t1, what):
    """Duty of ck_out over the whole cycles in [t0, t1]; a clock that stopped is a failed run."""
    t1 = min(t1, w["time"][-1])          # the run's end, as written with 10 digits
    try:
        return measure.duty(*window(w, t0, t1), th, t0, t1)
    except ValueError as exc:
        raise spice.SimulationError(f"{what}: no duty at ck_out ({exc})") from None


def cycle_duties(w, th, t0, t1, what):
    """(start, duty) of each whole ck_out cycle in [t0, t1]."""
    try:
        rise = measure.crossings(*window(w, t0, t1), th, "rise")
    except ValueError as exc:
        raise spice.SimulationError(f"{what}: {exc}") from None
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size < 3:
        raise spice.SimulationError(f"{what}: ck_out stopped ({rise.size} rising edges)")
    return rise[:-1], np.array([duty(w, th, a, b, what) for a, b in zip(rise[:-1], rise[1:])])


def edge_10_90(t, v, vdd):
    """Worst 10-90 % rise and fall of the full-swing edges."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    ev = sorted([(x, "l", True) for x in measure.crossings(t, v, lo, "rise")] +
                [(x, "h", True) for x in measure.crossings(t, v, hi, "rise")] +
                [(x, "h", False) for x in measure.crossings(t, v, hi, "fall")] +
                [(x, "l", False) for x in measure.crossings(t, v, lo, "fall")])
    rise = [b[0] - a[0] for a, b in zip(ev[:-1], ev[1:]) if a[1:] == ("l", True) and b[1:] == ("h", True)]
    fall = [b[0] - a[0] for a, b in zip(ev[:-1], ev[1:]) if a[1:] == ("h", False) and b[1:] == ("l", False)]
    if not rise or not fall:
        raise spice.SimulationError("no full-swing edges at ck_out")
    return max(rise), max(fall)


def mean(w, name, t0, t1):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return float(np.trapezoid(w[name][m], w["time"][m]) / (w["time"][m][-1] - w["time"][m][0]))


# ------------------------------------------------------------------------------
# open loop, mc = 0: duty against vcont for a 40 % input; edges; range
# ------------------------------------------------------------------------------

def calibrate(f_ghz, vdd, header, netlist):
    period = 1e-9 / f_ghz
    dwell = CAL_DWELL * period
    t_end = dwell * len(CAL_VC)
    levels = [(k * dwell, (k + 1) * dwell, vc) for k, vc in enumerate(CAL_VC)]
    wd = spice.run_dir(f"cal_{f_ghz:g}")
    deck_inputs(wd, header, netlist, clock=pwl_clock(period, [(0.40, 0.0, t_end)]),
                vcont=pwl_levels("vvc", "vcont", levels, period))
    spice.run(spice.deck_params(DECKS["cal"], {"tstop": f"{t_end:.12e}"}), wd, "dcc_cal", expect=("cal.txt",))
    w = spice.read_wrdata(wd / "cal.txt", ["ck_out"])
    (wd / "cal.txt").unlink()
    edges = edge_10_90(w["time"], w["ck_out"], vdd)
    duties = []
    for k in range(len(CAL_VC)):
        t1 = (k + 1) * dwell
        try:
            duties.append(duty(w, vdd / 2, t1 - 4 * period, t1, "cal"))
        except spice.SimulationError:
            duties.append(float("nan"))      # the corrector stops switching near a rail end
    return np.array(CAL_VC), np.array(duties), edges


def rest_point_guess(vc, d, d_in):
    """vcont where ck_out reads 50 % for input duty d_in, from the 40 % curve (duty ~ d_in + s(vcont))."""
    ok = np.isfinite(d)
    vv, dd = vc[ok], d[ok]
    target = 0.5 - d_in + 0.40
    if not dd.min() < target < dd.max():
        raise spice.SimulationError(f"the open-loop curve does not reach {target * 100:.1f} %")
    order = np.argsort(dd)
    return float(np.interp(target, dd[order], vv[order]))


# ------------------------------------------------------------------------------
# preset and release, mc = 1: the loop rests where vcont stops drifting
# ------------------------------------------------------------------------------

def ramp_start(period):
    """Where the clock starts after a ramped start: the first whole period after the supplies' ramp and hold."""
    return float(np.ceil((RAMP_S + RAMP_HOLD_S) / period)) * period


def release_plan(period, guesses, warmup=WARMUP, start=0.0):
    """Points [(input duty, preset, t_start, t_release, t_end)], two presets a step, from start."""
    plan, t = [], start
    for d_in, vg in zip(DUTY_STEPS, guesses):
        for vc in (vg - BRACKET_V, vg + BRACKET_V):
            t_rel = t + (HOLD + (0 if plan else warmup)) * period
            plan.append((d_in, vc, t, t_rel, t_rel + FREE * period))
            t = t_rel + FREE * period
    return plan


def pwl(name, node, pts):
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.9e} {v:.5g}" for t, v in pts) + ")\n"


def preset_sources(period, plan, ramped, bias):
    """vpre and its switch swc along the plan, and the bias gates' presets (vibp, vvbp) and their switch swb.

    Every change is a PRESET_EDGE_S ramp where the input clock is quiet. From a ramped start the presets rise
    with the supplies and the bias gates are let go as the clock starts; from an operating point they stay off.
    """
    e = PRESET_EDGE_S
    _, v0, t_first, _, _ = plan[0]
    level = [(0.0, 0.0), (RAMP_S, v0)] if ramped else [(0.0, v0)]
    switch = [(0.0, 1.0)]
    for k, (_, v, t0, t_rel, t1) in enumerate(plan):
        if k:
            tm, ton = t0 + PRESET_MOVE * period, t0 + PRESET_ON * period
            level += [(tm, plan[k - 1][1]), (tm + e, v)]
            switch += [(ton, 0.0), (ton + e, 1.0)]
        toff = t_rel + PRESET_OFF * period
        switch += [(toff, 1.0), (toff + e, 0.0)]
    out = pwl("vpre", "vpre", level) + pwl("vsw", "swc", switch)
    if ramped:
        ib, vbp = bias
        trel = t_first + PRESET_ON * period
        out += (pwl("vibp", "vibp", [(0.0, 0.0), (RAMP_S, ib)]) + pwl("vvbp", "vvbp", [(0.0, 0.0), (RAMP_S, vbp)]) +
                pwl("vswb", "swb", [(0.0, 1.0), (trel, 1.0), (trel + e, 0.0)]))
    else:
        out += "vibp vibp 0 0\nvvbp vvbp 0 0\nvswb swb 0 0\n"
    return out


def release_deck(wd, f_ghz, guesses, header, netlist, job, state="", warmup=WARMUP, seeds=(), uic=False,
                 bias=(0.0, 0.0), plan=None):
    """dcc_release.sp's text for a job (0 the operating point, 1 the start-up from 0 V with the clock low and the
    presets held, 2 the seeds' passes), its inputs written into wd; state: .nodeset lines. uic: the seeds' passes
    start from 0 V with every source ramped, the detector's bias gates held at bias (ibdcc, vbp) until the clock
    starts. plan: the points, by default two presets about each guess. Returns the text and the plan."""
    period = 1e-9 / f_ghz
    ramped = job == 1 or (job == 2 and uic)
    if plan is None:
        plan = release_plan(period, guesses, warmup, ramp_start(period) if ramped else 0.0)
    static = job == 1
    clock = "vsrc src 0 0\n" if static else pwl_clock(period, [(d, t0, t1) for d, _, t0, _, t1 in plan])
    if static:
        presets = pwl("vpre", "vpre", [(0.0, 0.0), (RAMP_S, plan[0][1])]) + "vsw swc 0 1\n" + \
            "vibp vibp 0 0\nvvbp vvbp 0 0\nvswb swb 0 0\n"
    else:
        presets = preset_sources(period, plan, ramped, bias)
    deck_inputs(wd, header, netlist, clock=clock, presets=presets, state=state)
    params = {"mc": 1} if job == 2 else {}
    if ramped:
        params.update(ramp=1, tramp=f"{RAMP_S:g}")
    text = spice.deck_params(DECKS["release"], params)
    sets = {"job": job}
    if job == 2:
        sets.update(tstop=f'"{plan[-1][4]:.12e}"', seeds="( " + " ".join(map(str, seeds)) + " )", uic=int(uic))
    return control_sets(text, sets), plan


def nominal_state(f_ghz, guesses, netlist):
    """.ic of every node at the corner's mc = 0 operating point: the seeds' .nodeset, and the detector's bias
    gates for a ramped start.

    With mismatch the operating point can fail to converge (ss_105c, seed 7: gmin and source stepping both
    fail, also from a .nodeset), and at ff_m40c it fails for every seed and at mc = 0 too, though the bias block
    alone and the blocks on an ideal ibdcc each converge. There the state comes from a start-up run from 0 V
    with the supplies ramped and the clock held.
    """
    wd = spice.run_dir(f"nominal_{f_ghz:g}")
    header = spice.corner_header()
    has_op = True
    try:
        spice.run(release_deck(wd, f_ghz, guesses, header, netlist, 0)[0], wd, "dcc_op", expect=("op.raw",))
    except spice.SimulationError:
        has_op = False
        spice.run(release_deck(wd, f_ghz, guesses, header, netlist, 1)[0], wd, "dcc_start", expect=("op.raw",))
    lines = [ln for ln in (wd / "op.raw").read_text().splitlines() if ln.strip()]
    names = []
    k = lines.index("Variables:") + 1
    while not lines[k].startswith("Values:"):
        names.append(lines[k].split()[1])
        k += 1
    values = [float(ln.split()[-1]) for ln in lines[-len(names):]]      # the last time point
    if not any(n.startswith("v(xbias.") for n in names):
        raise spice.SimulationError(f"{wd / 'op.raw'}: no bias node in the operating point")
    return ".ic " + " ".join(f"{n}={v:.6f}" for n, v in zip(names, values) if n.startswith("v(")) + "\n", has_op


def state_value(state, node):
    """A node's voltage in an .ic line."""
    m = re.search(rf"\bv\({re.escape(node)}\)=([-+0-9.eE]+)", state, re.IGNORECASE)
    if not m:
        raise spice.SimulationError(f"no v({node}) in the mc = 0 state")
    return float(m.group(1))


def state_bias(state):
    """(ibdcc, the detector's pmos diode gate) in the mc = 0 state, the presets of a ramped start."""
    return state_value(state, "ibdcc"), state_value(state, "xdet.vbp")


# ngspice's fourth way to an operating point (after source stepping, a transient from uic): the singular-matrix
# warning met while stepping does not void a seed whose operating point that transient then found
OP_BY_TRANSIENT = re.compile(r"^Warning: singular matrix:[^\n]*\n(?:\s*\n)*(?=Warning: source stepping failed\n"
                             r"\s*Note: Transient op started\n\s*Note: Transient op finished successfully)", re.MULTILINE)

# failures that leave a seed with no operating point and no output; any other failure ends the run
# (ngspice closes such a log with "incomplete or empty netlist" when the last seed's run is the one that failed)
OP_FAILED = re.compile(r"operating point|transient op|timestep too small|simulation\(s\) aborted|no such vector|"
                       r"incomplete or empty netlist|singular matrix", re.IGNORECASE)


def release_runs(f_ghz, seeds, guesses, vdd, netlist, tag, nominal):
    """Rest-point runs of the seeds; a seed whose rest point falls outside its presets runs again about it."""
    state, _ = nominal
    out = release_seeds(f_ghz, seeds, guesses, vdd, netlist, tag, state, True)
    for s in seeds:
        where = [bracket(out[s]["points"][2 * k], out[s]["points"][2 * k + 1]) for k in range(len(DUTY_STEPS))]
        if any(not -0.5 <= x <= 1.5 for x, _ in where):
            centred = [v for _, v in where]
            print(f"{f_ghz} GHz, seed {s}: presets again about " + " ".join(f"{v:.4f}" for v in centred) + " V")
            out[s] = release_seeds(f_ghz, [s], centred, vdd, netlist, f"{tag}_s{s}", state,
                                   not out[s]["nominal"])[s]
    return out


def release_seeds(f_ghz, seeds, guesses, vdd, netlist, tag, state, try_op):
    """From each seed's operating point (try_op); a seed without one starts from 0 V with its supplies ramped,
    warmed up longer."""
    if try_op:
        # the mc = 0 state as each seed's first guess: the bias block's start-up loop converges from it, also
        # where the mc = 0 operating point itself failed and the state comes from the ramped start-up
        nodeset = state.replace(".ic", ".nodeset", 1)
        out, failed = release_pass(f_ghz, seeds, guesses, vdd, netlist, tag, nodeset, WARMUP)
    else:
        out, failed = {}, list(seeds)
    if failed:
        if try_op:
            print(f"{f_ghz} GHz: no operating point for seed " + " ".join(map(str, failed)) +
                  f"; run from a ramped start with {WARMUP_NOMINAL} cycles of warm-up")
        more, still = release_pass(f_ghz, failed, guesses, vdd, netlist, tag + "_ramped", "", WARMUP_NOMINAL,
                                   bias=state_bias(state))
        if still:
            raise spice.SimulationError(f"{f_ghz} GHz, seed {still[0]}: the transient failed from a ramped start")
        for s in more:
            more[s]["nominal"] = True
        out.update(more)
    return out


def bracket(a, b):
    """Where vcont stops drifting, as a fraction of the way from preset a to preset b, and its vcont."""
    x = -a["drift"] / (b["drift"] - a["drift"])
    return x, a["v"] + x * (b["v"] - a["v"])


def release_pass(f_ghz, seeds, guesses, vdd, netlist, tag, nodeset, warmup, bias=None):
    """One ngspice process over the seeds: from each one's operating point (nodeset), or from a ramped start
    with the detector's bias gates preset (bias)."""
    period = 1e-9 / f_ghz
    wd = spice.run_dir(f"release_{tag}")
    deck, plan = release_deck(wd, f_ghz, guesses, header_without_seed(wd), netlist, 2, nodeset, warmup,
                              seeds, bias is not None, bias or (0.0, 0.0))
    try:
        spice.run(deck, wd, "dcc_release")
    except spice.SimulationError:
        pass
    # ngspice's errors go to stderr, after every seed's output: they are not told apart by seed. Failures that
    # leave seeds without output, all of them of the operating-point kind, send those seeds to the fallback.
    bad = spice.log_failures(OP_BY_TRANSIENT.sub("", (wd / "dcc_release.log").read_text()))
    failed = [s for s in seeds if not (wd / f"seed{s}.txt").exists() or (wd / f"seed{s}.txt").stat().st_size == 0]
    if bad and (not failed or not all(OP_FAILED.search(ln) for ln in bad)):
        raise spice.SimulationError(f"{wd / 'dcc_release.log'}: {bad[0].strip()}")
    out = {}
    for s in seeds:
        if s in failed:
            continue
        w = spice.read_wrdata(wd / f"seed{s}.txt", ["ck_out", "vcont", "idd", "vbp", "dmp"])
        (wd / f"seed{s}.txt").unlink()
        if w["time"][-1] < plan[-1][4] - 1e-12:
            raise spice.SimulationError(f"{wd}, seed {s}: the transient stopped at {w['time'][-1]:.4e} s")
        t_last = plan[-1][4]
        out[s] = {"points": free_points(w, plan, period, vdd, f"seed {s}, {f_ghz} GHz"),
                  "vbp": mean(w, "vbp", t_last - (FREE - 1) * period, t_last),
                  "dmp": mean(w, "dmp", t_last - (FREE - 1) * period, t_last), "nominal": False}
    return out, failed


def free_points(w, plan, period, vdd, what, stopped=False):
    """vcont, its drift, ck_out's duty and the power over the last FREE - 1 cycles of each point. stopped: a
    clock held at a level reads 0 or 1 instead of failing the run."""
    points = []
    for d_in, vc, _, t_rel, t1 in plan:
        n1 = int(round(t1 / period))
        ts = np.arange(n1 - FREE + 1, n1 + 1) * period      # same phase each cycle: the ripple drops out
        vs = np.interp(ts, w["time"], w["vcont"])
        where = f"{what}, {d_in * 100:.0f} % in, preset {vc:.4f} V"
        try:
            d = duty(w, vdd / 2, ts[0], ts[-1], where)
        except spice.SimulationError:
            if not stopped:
                raise
            d = float(mean(w, "ck_out", ts[0], ts[-1]) > vdd / 2)
        points.append({"d_in": d_in, "v": float(vs.mean()), "drift": float((vs[-1] - vs[0]) / (ts[-1] - ts[0])),
                       "duty": d, "p": -mean(w, "idd", ts[0], ts[-1]) * vdd})
    return points


def rest_points(seed, f_ghz, run):
    """Per step: vcont and duty where vcont stops drifting, the power there and the loop's time constant."""
    res = {"seed": seed, "f": f_ghz, "vc": [], "duty": [], "p": [], "tau": [], "vbp": run["vbp"],
           "dmp": run["dmp"]}
    pts = run["points"]
    for k, d_in in enumerate(DUTY_STEPS):
        a, b = pts[2 * k], pts[2 * k + 1]
        gain = (b["drift"] - a["drift"]) / (b["v"] - a["v"])
        what = f"seed {seed}, {f_ghz} GHz, {d_in * 100:.0f} % in"
        # negative feedback: vcont falls faster the higher it sits (finding R9)
        if not gain < 0:
            raise spice.SimulationError(f"{what}: vcont drifts away from its rest point ({gain:.3g} /s): "
                                        "the loop is positive and runs to a rail")
        x, _ = bracket(a, b)
        if not -1.0 <= x <= 2.0:
            raise spice.SimulationError(f"{what}: the rest point lies {x:.2f} presets' spans from the first")
        res["vc"].append(a["v"] + x * (b["v"] - a["v"]))
        res["duty"].append(a["duty"] + x * (b["duty"] - a["duty"]))
        res["p"].append(a["p"] + x * (b["p"] - a["p"]))
        res["tau"].append(-1.0 / gain)
    return res


# ------------------------------------------------------------------------------
# recovery, mc = 1: from vcont at either rail to the rest point
# ------------------------------------------------------------------------------

def ladder(rail, guess):
    """Presets from rail toward guess and RECOVER_PAST_V beyond, coarse far from it."""
    way = 1.0 if guess > rail else -1.0
    far, near = RECOVER_STEPS_V
    pts, v = [rail], rail
    while way * (guess + way * RECOVER_PAST_V - v) > 1e-9:
        v += way * (far if abs(guess - v) > RECOVER_NEAR_V + 1e-9 else near)
        pts.append(round(v, 4))
    return pts


def recovery_ladders(vdd, guesses):
    """[(input duty, presets from the rail toward the rest point)] for the runs from 0 V (40 % input) and from
    vdd (60 % input); guesses: the open-loop rest points at 40 and 60 %."""
    return [(0.40, ladder(0.0, guesses[0])), (0.60, ladder(vdd, guesses[1]))]


def recovery_time(points):
    """ns from the first preset (a rail) to within RECOVER_BAND of the rest point's duty, integrating dv / drift
    along the ladder; None where vcont stops short of a rest point near 50 % or the ladder holds no rest point.
    Also the rest point's vcont and duty."""
    v = np.array([p["v"] for p in points])
    dv = np.array([p["drift"] for p in points])
    d = np.array([p["duty"] for p in points])
    sign = np.sign(v[1] - v[0])                       # the way back from the rail
    ahead = np.nonzero(dv * sign <= 0)[0]
    if not len(ahead):
        return None, None, None
    k = ahead[0]
    if k == 0:
        return None, float(v[0]), float(d[0])
    x = dv[k - 1] / (dv[k - 1] - dv[k])
    v_rest = v[k - 1] + x * (v[k] - v[k - 1])
    d_rest = d[k - 1] + x * (d[k] - d[k - 1])
    if abs(d_rest - 0.5) > 0.05:
        return None, float(v_rest), float(d_rest)      # a rest point that is no duty correction
    # fine grid from the rail to the rest point, increasing along the way back
    grid = np.linspace(v[0], v_rest, 4001)
    order = np.argsort(v[:k + 1])
    drift = np.interp(grid, v[:k + 1][order], dv[:k + 1][order])
    duty_g = np.interp(grid, v[:k + 1][order], d[:k + 1][order])
    inside = np.nonzero(np.abs(duty_g - d_rest) <= RECOVER_BAND)[0]
    j = inside[0] if len(inside) else len(grid) - 1
    rate = np.abs(drift[:j + 1])
    t = float(np.trapezoid(1.0 / rate, np.abs(grid[:j + 1] - grid[0]))) if j else 0.0
    return t * 1e9, float(v_rest), float(d_rest)


def recovery(f_ghz, guesses, vdd, netlist, bias):
    """Both ladders in one pass from a ramped start: [(ns to the rest point or None, rest vcont, rest duty)]."""
    period = 1e-9 / f_ghz
    plan, t = [], ramp_start(period)
    for d_in, presets in recovery_ladders(vdd, guesses):
        for v in presets:
            t_rel = t + (HOLD + (0 if plan else RECOVER_WARMUP)) * period
            plan.append((d_in, v, t, t_rel, t_rel + FREE * period))
            t = t_rel + FREE * period
    wd = spice.run_dir("recover")
    deck, _ = release_deck(wd, f_ghz, [], header_without_seed(wd), netlist, 2, "", seeds=(RECOVER_SEED,), uic=True,
                           bias=bias, plan=plan)
    spice.run(deck, wd, "dcc_recover", expect=(f"seed{RECOVER_SEED}.txt",))
    w = spice.read_wrdata(wd / f"seed{RECOVER_SEED}.txt", ["ck_out", "vcont", "idd", "vbp", "dmp"])
    (wd / f"seed{RECOVER_SEED}.txt").unlink()
    if w["time"][-1] < plan[-1][4] - 1e-12:
        raise spice.SimulationError(f"{wd}: the transient stopped at {w['time'][-1]:.4e} s")
    points = free_points(w, plan, period, vdd, f"recovery, seed {RECOVER_SEED}, {f_ghz} GHz", stopped=True)
    out, k = [], 0
    for d_in, presets in recovery_ladders(vdd, guesses):
        pts = points[k:k + len(presets)]
        k += len(presets)
        print(f"recovery ladder, {d_in * 100:.0f} % in: " +
              " ".join(f"{p['v']:.3f}V:{p['drift'] * 1e-6:+.2f}mV/ns:{p['duty'] * 100:.1f}%" for p in pts))
        out.append(recovery_time(pts))
    return out


def recovery_transient(d_in, v_start, f_ghz, vdd, netlist, bias):
    """ns from the release until every later cycle's duty stays within RECOVER_BAND of the last cycles' mean, and
    that mean; None where ck_out has no RECOVER_TAIL whole cycles at the end or never settles."""
    period = 1e-9 / f_ghz
    t0 = ramp_start(period)
    t_rel = t0 + (HOLD + WARMUP_NOMINAL) * period
    t_end = t_rel + np.ceil(RECOVER_NS * 1e-9 / period) * period
    plan = [(d_in, v_start, t0, t_rel, t_end)]
    tag = f"recover_{'vdd' if v_start else '0'}"
    wd = spice.run_dir(tag)
    deck, _ = release_deck(wd, f_ghz, [], header_without_seed(wd), netlist, 2, "", seeds=(RECOVER_SEED,), uic=True,
                           bias=bias, plan=plan)
    spice.run(deck, wd, "dcc_recover", expect=(f"seed{RECOVER_SEED}.txt",))
    w = spice.read_wrdata(wd / f"seed{RECOVER_SEED}.txt", ["ck_out", "vcont", "idd", "vbp", "dmp"])
    (wd / f"seed{RECOVER_SEED}.txt").unlink()
    if w["time"][-1] < t_end - 1e-12:
        raise spice.SimulationError(f"{wd}: the transient stopped at {w['time'][-1]:.4e} s")
    what = f"recovery from {v_start:.3f} V, {d_in * 100:.0f} % in"
    rise = measure.crossings(*window(w, t_rel, t_end), vdd / 2, "rise")
    rise = rise[rise >= t_rel]
    if rise.size < RECOVER_TAIL + 2:
        print(f"{what}: ck_out has {rise.size} rising edges after the release; vcont ends at "
              f"{w['vcont'][-1]:.4f} V")
        return None, None
    starts, per = cycle_duties(w, vdd / 2, rise[0], t_end, what)
    final = float(per[-RECOVER_TAIL:].mean())
    off = np.nonzero(np.abs(per - final) > RECOVER_BAND)[0]
    if len(off) and off[-1] >= len(per) - RECOVER_TAIL:
        print(f"{what}: not settled, last cycles {per[-RECOVER_TAIL:].min() * 100:.2f} to "
              f"{per[-RECOVER_TAIL:].max() * 100:.2f} %")
        return None, final
    t_in = starts[off[-1] + 1] if len(off) else rise[0]
    print(f"{what}: first edge {(rise[0] - t_rel) * 1e9:.1f} ns after the release, within {RECOVER_BAND * 100:g} % "
          f"of {final * 100:.2f} % after {(t_in - t_rel) * 1e9:.1f} ns, vcont {w['vcont'][-1]:.4f} V")
    return (t_in - t_rel) * 1e9, final


# ------------------------------------------------------------------------------
# closed loop, mc = 1: 40 % from the rest point, then the 60 % step
# ------------------------------------------------------------------------------

def closed_loop(seed, f_ghz, vc40, tau, vdd, header, netlist):
    period = 1e-9 / f_ghz
    n60 = int(np.ceil(CL_TAUS * tau / period))
    t1 = CL_LEAD * period
    t_end = t1 + n60 * period
    wd = spice.run_dir(f"loop_s{seed}_f{f_ghz:g}")
    deck_inputs(wd, header, netlist, clock=pwl_clock(period, [(0.40, 0.0, t1), (0.60, t1, t_end)]))
    deck = spice.deck_params(DECKS["loop"], {"seed": seed, "vc40": f"{vc40:.5f}", "tstop": f"{t_end:.12e}"})
    spice.run(deck, wd, "dcc_closed", expect=("loop.txt",))
    w = spice.read_wrdata(wd / "loop.txt", ["ck_out", "vcont", "dmp"])
    (wd / "loop.txt").unlink()
    what = f"closed loop, seed {seed}, {f_ghz} GHz"
    d40 = duty(w, vdd / 2, t1 - 8 * period, t1, what)
    win = max(20 * period, 0.1 * (t_end - t1))
    d60 = duty(w, vdd / 2, t_end - win, t_end, what)
    starts, per = cycle_duties(w, vdd / 2, t1, t_end, what)
    off = np.nonzero(np.abs(per - d60) > SETTLE_BAND)[0]
    settle = (starts[off[-1]] + period - t1) if len(off) else 0.0
    return {"d40": d40, "d60": d60, "settle_ns": settle * 1e9, "vc_end": float(w["vcont"][-1]),
            "dmp": mean(w, "dmp", t_end - win, t_end)}


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def cpu_s():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def main():
    t_start, cpu_start = time.time(), cpu_s()
    header, netlist = spice.corner_header(), spice.cells_netlist()
    vdd, _ = corner_values()
    workers = max(1, int(os.environ.get("LUARIN_WORKERS", "2")))

    # open loop
    with ThreadPoolExecutor(max_workers=workers) as ex:
        cal = dict(zip(FREQS_GHZ, ex.map(lambda f: calibrate(f, vdd, header, netlist), FREQS_GHZ)))
    spice.emit("edge_ps", max(max(cal[f][2]) for f in FREQS_GHZ) * 1e12)
    guesses = {}
    for f in FREQS_GHZ:
        vc, d, _ = cal[f]
        print(f"open loop {f} GHz, 40 % in: " + " ".join(f"{v:.3f}V:{x * 100:.1f}%" for v, x in zip(vc, d)))
        guesses[f] = [rest_point_guess(vc, d, d_in) for d_in in DUTY_STEPS]
        print(f"{f} GHz: presets about " + " ".join(f"{v:.3f}" for v in guesses[f]) + " V")
        if f == 3.5:
            # a 50 % input leaves at 50 % where the 40 % curve reads 40 %: the range is taken about there
            # where ck_out stops near a rail end the range is read at the last point that switches (smaller)
            ok = np.isfinite(d)
            stopped = [v for v, x in zip(vc, d) if not np.isfinite(x) and RANGE_SPAN[0] - 1e-6 < v < RANGE_SPAN[1] + 1e-6]
            if stopped:
                print("range: ck_out stops at vcont " + " ".join(f"{v:.3f}" for v in stopped) + " V")
            lo = float(np.interp(RANGE_SPAN[0], vc[ok], d[ok]))
            hi = float(np.interp(RANGE_SPAN[1], vc[ok], d[ok]))
            spice.emit("range_up_ps", (hi - 0.40) * 1e3 / f)
            spice.emit("range_down_ps", (0.40 - lo) * 1e3 / f)

    # rest points; the seeds of one frequency share an ngspice process (or a few)
    nominal = nominal_state(FREQS_GHZ[0], guesses[FREQS_GHZ[0]], netlist)
    if not nominal[1]:
        print(f"no operating point at mc = 0: the mc = 0 state from a {START_S * 1e9:g} ns ramped start-up")
    chunks = max(1, workers // len(FREQS_GHZ))
    jobs = [(f, SEEDS[k::chunks], f"{f:g}_{k}") for f in FREQS_GHZ for k in range(chunks) if SEEDS[k::chunks]]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        rec = ex.submit(recovery, RECOVER_F_GHZ, guesses[RECOVER_F_GHZ], vdd, netlist, state_bias(nominal[0]))
        runs = list(ex.map(lambda j: release_runs(j[0], j[1], guesses[j[0]], vdd, netlist, j[2], nominal), jobs))
        rec = rec.result()
    results = sorted((rest_points(s, f, run[s]) for (f, seeds, _), run in zip(jobs, runs) for s in seeds),
                     key=lambda r: (r["f"], r["seed"]))

    vbps = sorted({round(r["vbp"], 6) for r in results})
    print(f"mismatch check: dcc_det's pmos diode gate over seeds spans {vbps[0]:.4f} ... {vbps[-1]:.4f} V "
          f"({len(vbps)} distinct values)")
    if len(vbps) < 2:
        raise spice.SimulationError("two seeds gave the same threshold: mismatch is not applied")
    for r in results:
        print(f"seed {r['seed']:2d} {r['f']} GHz: duty " + " ".join(f"{d * 100:.2f}%" for d in r["duty"]) +
              "  vcont " + " ".join(f"{v:.4f}" for v in r["vc"]) +
              "  tau " + " ".join(f"{t * 1e9:.1f}" for t in r["tau"]) + " ns" +
              f"  power {max(r['p']) * 1e3:.3f} mW  dump node {r['dmp']:.3f} V")

    err = np.array([[d - 0.5 for d in r["duty"]] for r in results]) * 100
    spice.emit("duty_err_pct", float(np.max(np.abs(err))))
    means, sigmas = [], []
    for f in FREQS_GHZ:
        rows = np.array([[d - 0.5 for d in r["duty"]] for r in results if r["f"] == f]) * 100
        means += list(rows.mean(axis=0))
        sigmas += list(rows.std(axis=0, ddof=1))
    spice.emit("duty_err_mean_pct", float(np.max(np.abs(means))))
    spice.emit("duty_err_sigma_pct", float(np.max(sigmas)))
    spice.emit("dcc_power_mw", float(max(max(r["p"]) for r in results)) * 1e3)
    spice.emit("settle_ns", max(r["tau"][1] for r in results) * np.log(SETTLE_STEP / SETTLE_BAND) * 1e9)

    ladders = recovery_ladders(vdd, guesses[RECOVER_F_GHZ])
    for (d_in, presets), (t, v_rest, d_rest) in zip(ladders, rec):
        where = "" if v_rest is None else f", rest point {v_rest:.4f} V at {d_rest * 100:.2f} %"
        print(f"recovery from {presets[0]:.3f} V, {d_in * 100:.0f} % in: " +
              ("no way back" if t is None else f"{t:.1f} ns to within {RECOVER_BAND * 100:g} %") + where)
    # a case with no way back reads as not recovered, and the figure as infinite
    spice.emit("dcc_recover_fail", sum(t is None for t, _, _ in rec))
    spice.emit("dcc_recover_ns", max(float("inf") if t is None else t for t, _, _ in rec))
    if os.environ.get("DCC_RECOVER_TRAN") == "1":
        with ThreadPoolExecutor(max_workers=workers) as ex:
            tran = list(ex.map(lambda c: recovery_transient(c[0], c[1][0], RECOVER_F_GHZ, vdd, netlist,
                                                            state_bias(nominal[0])), ladders))
        for (d_in, presets), (t, d_end) in zip(ladders, tran):
            print(f"whole transient from {presets[0]:.3f} V, {d_in * 100:.0f} % in: " +
                  ("not settled" if t is None else f"{t:.1f} ns to within {RECOVER_BAND * 100:g} % of "
                                                   f"{d_end * 100:.2f} %"))

    if os.environ.get("DCC_LOOP_CHECK") == "1":
        worst = {f: max((r for r in results if r["f"] == f), key=lambda r: max(abs(d - 0.5) for d in r["duty"]))
                 for f in FREQS_GHZ}
        with ThreadPoolExecutor(max_workers=workers) as ex:
            loops = dict(zip(FREQS_GHZ, ex.map(
                lambda f: closed_loop(worst[f]["seed"], f, worst[f]["vc"][0], worst[f]["tau"][1], vdd, header,
                                      netlist), FREQS_GHZ)))
        for f in FREQS_GHZ:
            r, c = worst[f], loops[f]
            print(f"closed loop, seed {r['seed']} {f} GHz: 40 % in {c['d40'] * 100:.3f} % (rest point "
                  f"{r['duty'][0] * 100:.3f} %), 60 % in {c['d60'] * 100:.3f} % ({r['duty'][1] * 100:.3f} %), "
                  f"settle {c['settle_ns']:.1f} ns ({r['tau'][1] * np.log(SETTLE_STEP / SETTLE_BAND) * 1e9:.1f} ns "
                  f"from tau), vcont {c['vc_end']:.4f} V ({r['vc'][1]:.4f} V), dump node {c['dmp']:.3f} V")

    split = {}
    for path, cpu, _ in spice.RUNS:
        kind = Path(path).parent.name.split("_")[0]
        split[kind] = split.get(kind, 0.0) + cpu
    print("ngspice CPU s by part: " + " ".join(f"{k} {v:.1f}" for k, v in split.items()))
    spice.emit("wall_s", time.time() - t_start, "{:.1f}")
    spice.emit("cpu_s", cpu_s() - cpu_start, "{:.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "dcc")
