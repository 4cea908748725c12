# ==============================================================================
# wincmp.py             Window comparator bench: sweeps and thresholds
# ==============================================================================
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import spice  # noqa: E402

DECK = ROOT / "benches" / "wincmp.sp"
SEEDS = tuple(range(1, 11))        # fixed seeds, mc = 1
T_RAMP = 20e-9                     # supply, ibcmp and vctrl rise from 0 (the deck's tramp)
T_HOLD = 60e-9                     # vctrl held at 0.45 vdd (input leakage over the last half)
# Each trip point is crossed slowly: the comparators lag a ramp by about 15 ns, which adds 2 x 15 ns x SLOW to
# the hysteresis read. WIN covers a threshold error of 10 mV and that lag. A flag switching within a fast
# stretch (2 mV/ns) stopped ngspice at ss and ff: a flag switches only where the sweep is measured.
SLOW = 0.075e-3 / 1e-9             # V/s within +-WIN of a tap
FAST = 1e-3 / 1e-9                 # V/s elsewhere
WIN = 0.018                        # share of vdd each side of a tap
DELTA = 0.0107                     # a tap's distance from its threshold, share of vdd (7.5 mV at 0.7 V)
T_TURN = 50e-9                     # hold at each turn of the sweep, past the comparators' lag
WORKERS = 2                        # ngspice processes at a time

# sweep legs from the hold at 0.45 vdd: (from, to, the tap that each flag trips at)
LEGS = (("rise", 0.45, 0.65, (0.60 + DELTA,)),
        ("fall", 0.65, 0.25, (0.60 - DELTA, 0.30 - DELTA)),
        ("back", 0.25, 0.45, (0.30 + DELTA,)))
# each trip point: flag, direction of its edge, leg
TRIPS = {"vhr": ("hi", 1, "rise"), "vhf": ("hi", -1, "fall"), "vlr": ("lo", 1, "fall"), "vlf": ("lo", -1, "back")}


class NoTrip(spice.SimulationError):
    """A flag that did not switch where the sweep asks it to."""


def sweep(vdd):
    """vctrl's PWL text (rise with the supply, hold at 0.45 vdd, up to 0.65, down to 0.25, back to 0.45 vdd),
    each leg's start time and the end time. A leg is slow near the taps it trips at and held for T_TURN at its
    end."""
    pts = [(0.0, 0.0), (T_RAMP, 0.45 * vdd), (T_HOLD, 0.45 * vdd)]
    t, starts = T_HOLD, {}
    for leg, a, b, taps in LEGS:
        starts[leg] = t
        marks = sorted({a, b} | {x for tap in taps for x in (tap - WIN, tap + WIN)}, reverse=b < a)
        for u, v in zip(marks, marks[1:]):
            slow = any(abs((u + v) / 2 - tap) < WIN for tap in taps)
            t += abs(v - u) * vdd / (SLOW if slow else FAST)
            pts.append((t, v * vdd))
        t += T_TURN
        pts.append((t, b * vdd))
    return " ".join(f"{tt:.6g} {v:.6g}" for tt, v in pts), starts, t


def edges(t, v, level):
    """Times and directions (+1 rising, -1 falling) where v crosses level, linearly interpolated."""
    above = v > level
    k = np.flatnonzero(above[1:] != above[:-1])
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc, np.where(above[k + 1], 1, -1)


def trips(wave, vdd, starts, t_end):
    """Each trip point's vctrl (None where its flag did not switch), and the count of edges past one a flag
    and leg: a flag must switch exactly once on each leg it trips on."""
    t = wave["time"]
    ends = dict(zip(starts, list(starts.values())[1:] + [t_end]))
    out, extra = {}, 0
    for name, (flag, sign, leg) in TRIPS.items():
        lo, hi = starts[leg], ends[leg]
        tc, dirs = edges(t, wave[flag], vdd / 2)
        sel = (tc > lo) & (tc <= hi)
        tc, dirs = tc[sel], dirs[sel]
        extra += max(len(tc) - 1, 0)
        hit = tc[dirs == sign]
        out[name] = float(np.interp(hit[0], t, wave["vctrl"])) if hit.size else None
    return out, extra


def run_one(vdd, seed=None, strict=True):
    """One sweep, nominal (mc = 0) or at a fixed seed with mc = 1: trip points, thresholds, hysteresis.

    With strict, a flag that does not switch raises NoTrip; otherwise its trip points read None and the
    thresholds and hysteresis it bears on are left out."""
    name = "nominal" if seed is None else f"seed{seed}"
    pwl, starts, t_end = sweep(vdd)
    d = spice.run_dir(name)
    (d / "corner.spice").write_text(f".include {spice.corner_header()}\n")
    (d / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    (d / "stim.inc").write_text(f"Vvc vctrl 0 PWL({pwl})\n")
    params = {"tramp": f"{T_RAMP:.4g}", "thold": f"{T_HOLD:.4g}", "thalf": f"{T_HOLD / 2:.4g}",
              "tup": f"{starts['rise']:.4g}", "tdn": f"{starts['fall']:.4g}", "tend": f"{t_end:.4g}"}
    if seed is not None:
        params.update(seed=seed, mc=1)
    log = spice.run(spice.deck_params(DECK, params), d, "wincmp", expect=("wincmp.txt",))
    r = {k: spice.meas(log, k) for k in ("vmid_v", "ileak", "idd")}
    wave = spice.read_wrdata(d / "wincmp.txt", ["vctrl", "hi", "lo"])
    tp, r["extra_edges"] = trips(wave, vdd, starts, t_end)
    r.update(tp)
    r["no_trip"] = [f for f in ("lo", "hi") if any(tp[k] is None for k, x in TRIPS.items() if x[0] == f)]
    if strict and (r["no_trip"] or r["extra_edges"]):
        raise NoTrip(f"{name}: flags {r['no_trip']} did not trip, {r['extra_edges']} edges past one a sweep")

    # threshold: centre of its two trip points; hysteresis: their distance
    r["vl"] = r["vh"] = r["hyst_l"] = r["hyst_h"] = None
    errs = []
    if "lo" not in r["no_trip"]:
        r["vl"] = (r["vlf"] + r["vlr"]) / 2
        r["hyst_l"] = (r["vlf"] - r["vlr"]) * 1e3
        errs.append(abs(r["vl"] - 0.30 * vdd) * 1e3)
    if "hi" not in r["no_trip"]:
        r["vh"] = (r["vhr"] + r["vhf"]) / 2
        r["hyst_h"] = (r["vhr"] - r["vhf"]) * 1e3
        errs.append(abs(r["vh"] - 0.60 * vdd) * 1e3)
    r["err"] = max(errs) if errs else None

    def f(x, fmt):
        return "none" if x is None else fmt.format(x)
    print(f"# {name}: VL = {f(r['vl'], '{:.5f}')} V (trips {f(r['vlr'], '{:.5f}')}/{f(r['vlf'], '{:.5f}')}), "
          f"VH = {f(r['vh'], '{:.5f}')} V (trips {f(r['vhf'], '{:.5f}')}/{f(r['vhr'], '{:.5f}')}), "
          f"hysteresis lo {f(r['hyst_l'], '{:.2f}')} mV, hi {f(r['hyst_h'], '{:.2f}')} mV, "
          f"error {f(r['err'], '{:.2f}')} mV, extra edges {r['extra_edges']}", flush=True)
    return r


def main():
    t_start = time.time()
    vdd = spice.header_vdd(spice.corner_header())
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        runs = list(ex.map(lambda k: run_one(vdd, k, strict=False), (None,) + SEEDS))
    nom, seeds = runs[0], runs[1:]
    shifts = {round(r[k], 7) for r in seeds for k in ("vh", "vl") if r[k] is not None}
    if len(shifts) < 3:
        raise spice.SimulationError("mismatch runs gave identical thresholds: mismatch is not applied")
    hyst = [h for r in runs for h in (r["hyst_h"], r["hyst_l"]) if h is not None]
    errs = [r["err"] for r in seeds if r["err"] is not None]

    # flags that never tripped (runs x flags), and edges past one a flag and sweep
    spice.emit("wincmp_no_trip", sum(len(r["no_trip"]) for r in runs))
    spice.emit("wincmp_extra_edges", sum(r["extra_edges"] for r in runs))
    # nominal thresholds and mid tap
    if nom["vl"] is not None:
        spice.emit("vl_v", nom["vl"])
    if nom["vh"] is not None:
        spice.emit("vh_v", nom["vh"])
    spice.emit("vmid_v", nom["vmid_v"])
    # worst |threshold - 0.30 or 0.60 vdd| over the seeds that tripped, and the nominal
    if errs:
        spice.emit("wincmp_err_mv", max(errs))
    if nom["err"] is not None:
        spice.emit("wincmp_err_nom_mv", nom["err"])
    # hysteresis: nominal mean of hi and lo, range over every run and side that tripped
    if nom["hyst_h"] is not None and nom["hyst_l"] is not None:
        spice.emit("hyst_mv", (nom["hyst_h"] + nom["hyst_l"]) / 2)
    if hyst:
        spice.emit("hyst_min_mv", min(hyst))
        spice.emit("hyst_max_mv", max(hyst))
    # ladder and ibcmp included, over the sweep
    spice.emit("wincmp_power_uw", -nom["idd"] * vdd * 1e6)
    # the vctrl input's share of vctrl's leakage, at 0.45 vdd
    spice.emit("wincmp_leak_na", abs(nom["ileak"]) * 1e9)
    # the bench's wall and ngspice CPU time, under the names that CI's bench-time table reads
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "wincmp")
