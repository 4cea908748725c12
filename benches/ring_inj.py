#!/usr/bin/env python3
# ==============================================================================
# ring_inj.py           memory of the injected edge, ring alone
# ==============================================================================
import argparse
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "ring_inj.sp"
# P(e): the time from an injected refc edge to fb's N-th rise after it, for an injection that met fb's own
# rise e early (e = fb - refc, e > 0: ref early, a shortened low pulse). A ring that restarts cleanly at
# every injection has P independent of e; m = -dP/de is the share of each injected offset that the ring
# carries into the next reference cycle (the ring's part of the loop's g_p).
T0, T_REF = 1e-9, 4e-9
OPEN_AFTER_FALL = 40e-12    # the divider opens the window this long after fb's previous fall
DV = 0.010                 # second control voltage of the calibration, V
TARGETS = [-20e-12, -10e-12, 10e-12, 20e-12]   # e at the injection, one run each
# band and a first vctrl near 3.5 GHz for each corner (present band plan)
PRESET = {"tt_025c": (7, 0.323), "ss_105c": (11, 0.261), "ff_m40c": (3, 0.373)}


# Outside signoff (no SIGNOFF_HEADER): the corner's row of the limits file as a header.
def header_text(corner):
    limits = tomllib.loads((ROOT / "signoff" / "mdll.limits.toml").read_text())
    row = next((c for c in limits["corner"] if c["name"] == corner), None)
    if row is None:
        raise SystemExit(f"no corner {corner} in signoff/mdll.limits.toml")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{row['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {row['temp']}",
             f".param vdd={row['vdd']}"]
    lines += [f".param {k}={v}" for k, v in row["params"].items()]
    return "\n".join(lines) + "\n"


def run(work, params):
    """One deck run; a run stopped by 'timestep too small' at the 2 ps step is run again at 1 ps."""
    try:
        spice.run(spice.deck_params(DECK, params), work, "ring_inj", expect=["inj.txt"])
    except spice.SimulationError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        print(f"# {work.name}: {exc}; again at a 1 ps step", file=sys.stderr)
        spice.run(spice.deck_params(DECK, {**params, "tmax": "1p"}), work, "ring_inj", expect=["inj.txt"])
    w = spice.read_wrdata(work / "inj.txt", ["fb", "refc", "mx", "sel", "selb", "s1", "s2"])
    return w


def edges(w, vdd):
    t = w["time"]
    return (measure.crossings(t, w["refc"], vdd / 2, "rise"), measure.crossings(t, w["fb"], vdd / 2, "rise"))


def nearest(a, x):
    return float(a[np.argmin(np.abs(a - x))])


def samples(w, vdd, ks):
    """(e_k, P_k) for the injections ks: fb's rise nearest refc_k, and fb's rise nearest refc_k + T_REF.

    An injection counts only when the mux output switches within 80 ps after refc, and not in the 60 ps
    before it (where fb's own rise would reach it).
    """
    refc, fb = edges(w, vdd)
    mx = measure.crossings(w["time"], w["mx"], vdd / 2, "both")
    out = []
    for k in ks:
        r = nearest(refc, T0 + k * T_REF + 50e-12)
        if abs(r - (T0 + k * T_REF)) > 0.3e-9:
            raise spice.SimulationError(f"no refc edge near injection {k}")
        x = mx[(mx > r - 60e-12) & (mx < r + 80e-12)]
        if len(x) != 1 or x[0] < r:
            raise spice.SimulationError(f"injection {k}: mx did not switch on refc (mx switches at "
                                        f"{', '.join(f'{(v - r) * 1e12:+.0f}' for v in x)} ps from refc)")
        e = nearest(fb, r) - r
        p = nearest(fb, r + T_REF) - r
        out.append((e, p))
    return out, refc, fb


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_025c"))
    ap.add_argument("--n", type=int, default=14)
    ap.add_argument("--band", type=int)
    ap.add_argument("--vc", type=float)
    ap.add_argument("--cells")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    ap.add_argument("--out", default=str(ROOT / "build" / "ring_inj"))
    a = ap.parse_args()
    t_start = time.time()
    n = a.n
    out = Path(os.environ.get("SIGNOFF_DIR", a.out))
    out.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if os.environ.get("SIGNOFF_HEADER") else header_text(a.corner)
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    elif a.cells:
        cells = Path(a.cells).read_text()
    else:
        cells = (ROOT / "spice" / "vco_ring.sp").read_text() + (ROOT / "spice" / "bias.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=([-+0-9.eE]+)", header, re.M).group(1))

    def work(name):
        d = out / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "corner.spice").write_text(header)
        (d / "cells.spice").write_text(cells)
        return d

    band, vc0 = PRESET.get(a.corner, (8, 0.45 * vdd))
    band = band if a.band is None else a.band
    vc0 = vc0 if a.vc is None else a.vc
    base = {"band": band, "vc": vc0}

    # the ring's own timing: free-running after the start edge (no window after it) at two control
    # voltages; vctrl is then set where the ring runs at N times the reference
    t_cal = T0 + T_REF + 0.25e-9

    def free(i, vc):
        w = run(work(f"free{i}"), {**base, "vc": f"{vc:.5f}", "tstop": f"{t_cal:.6g}", "w1": "1u", "w2": "1u"})
        refc, fb = edges(w, vdd)
        r0 = nearest(refc, T0 + 50e-12)
        r1 = nearest(refc, T0 + T_REF + 50e-12)
        fb = fb[fb > r0 + 20e-12]
        if len(fb) < 4:
            raise spice.SimulationError(f"free run {i}: the ring did not start ({len(fb)} fb edges)")
        t_free = float(np.mean(np.diff(fb[1:])))
        return r1, fb[0] + (n - 1) * t_free, t_free

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        cal = [(v, *r) for v, r in zip((vc0, vc0 + DV), ex.map(lambda iv: free(*iv), enumerate((vc0, vc0 + DV))))]
    for step in range(4):
        (va, r1, fb1a, ta), (vb, _, fb1b, tb) = cal[-2:]
        if not tb < ta if vb > va else not ta < tb:
            raise spice.SimulationError(f"the ring does not speed up with vctrl ({ta * 1e12:.2f} ps at {va * 1e3:.1f} mV, "
                                        f"{tb * 1e12:.2f} ps at {vb * 1e3:.1f} mV)")
        x = (T_REF / n - ta) / (tb - ta)
        vc = va + x * (vb - va)
        fb1 = fb1a + x * (fb1b - fb1a)
        if min(abs(n * ta - T_REF), abs(n * tb - T_REF)) < 10e-12 or 0 <= x <= 1:
            break
        cal.append((vc, *free(2 + step, vc)))
    else:
        raise spice.SimulationError("vctrl for N times the reference not found in four steps")
    period = T_REF / n
    delay = r1 - (T0 + T_REF)
    e1a = fb1 - r1
    base["vc"] = f"{vc:.5f}"

    # one injection a run, ref moved against the ring's own edge so that e lands on each target
    def plan(e1):
        return {**base, "tstop": f"{T0 + 2 * T_REF + 0.25e-9:.6g}", "d1": f"{e1a - e1:.5g}", "w0": f"{delay:.5g}",
                "topen": f"{-(period / 2 - OPEN_AFTER_FALL):.5g}",
                "w1": f"{fb1 - T0 - T_REF:.5g}", "w2": "1u"}

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        ws = list(ex.map(lambda ie: run(work(f"e{ie[0]}"), plan(ie[1])), enumerate(TARGETS)))
    pts = sorted(samples(w, vdd, [1])[0][0] for w in ws)
    e = np.array([x[0] for x in pts])
    p = np.array([x[1] for x in pts])
    slope, p0 = np.polyfit(e, p, 1)
    for ek, pk in zip(e, p):
        print(f"# e {ek * 1e12:+7.2f} ps   P {pk * 1e12:9.2f} ps   P - P0 {(pk - p0) * 1e12:+6.2f} ps")
    print("# free-running: " + ", ".join(f"{t_ * 1e12:.2f} ps at {v * 1e3:.1f} mV" for v, _, _, t_ in cal)
          + f"; vctrl {vc * 1e3:.2f} mV; refc delay {delay * 1e12:.1f} ps")
    # m: least squares over the four; m_early and m_late: the three points on either side
    early, late = e > -15e-12, e < 15e-12
    spice.emit("m", -slope)
    spice.emit("m_early", -np.polyfit(e[early], p[early], 1)[0])
    spice.emit("m_late", -np.polyfit(e[late], p[late], 1)[0])
    spice.emit("fit_rms_ps", float(np.sqrt(np.mean((p - (p0 + slope * e)) ** 2)) * 1e12))
    spice.emit("vctrl_mv", vc * 1e3)
    spice.emit("wall_s", time.time() - t_start)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("cpu_s", ru.ru_utime + ru.ru_stime)


if __name__ == "__main__":
    spice.bench_main(main, "ring_inj")
