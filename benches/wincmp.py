# ==============================================================================
# wincmp.py             Window comparator bench: sweeps and thresholds
# ==============================================================================
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import spice  # noqa: E402

DECK = ROOT / "benches" / "wincmp.sp"
SEEDS = tuple(range(1, 11))        # fixed seeds, mc = 1
T_HOLD = 200e-9                    # vctrl held at 0.45 vdd (input leakage)
# Each threshold is crossed slowly, so the comparators' delay moves a trip point by well under 1 mV; a fast
# crossing stopped ngspice.
SLOW = 0.056e-3 / 1e-9             # V/s within +-WIN of a threshold
FAST = 1e-3 / 1e-9                 # V/s elsewhere
WIN = 0.03                         # share of vdd each side of 0.30 and 0.60 vdd


def sweep(vdd):
    """vctrl's PWL text (hold at 0.45 vdd, down to 0.25, up to 0.65, back to 0.25 vdd), the up and down
    sweeps' start times and the end time."""
    pts = [(0.0, 0.45 * vdd), (T_HOLD, 0.45 * vdd)]
    t, starts = T_HOLD, []
    for a, b in ((0.45, 0.25), (0.25, 0.65), (0.65, 0.25)):
        starts.append(t)
        sign = 1 if b > a else -1
        marks = [a] + sorted([x for th in (0.30, 0.60) for x in (th - WIN, th + WIN)
                              if min(a, b) < x < max(a, b)], reverse=sign < 0) + [b]
        for u, v in zip(marks, marks[1:]):
            mid = (u + v) / 2
            slow = any(abs(mid - th) < WIN for th in (0.30, 0.60))
            t += abs(v - u) * vdd / (SLOW if slow else FAST)
            pts.append((t, v * vdd))
    return " ".join(f"{tt:.6g} {v:.6g}" for tt, v in pts), starts[1], starts[2], t


def run_one(vdd, seed=None):
    """One sweep, nominal (mc = 0) or at a fixed seed with mc = 1: trip points, thresholds, hysteresis."""
    name = "nominal" if seed is None else f"seed{seed}"
    pwl, t_up0, t_dn0, t_end = sweep(vdd)
    d = spice.run_dir(name)
    (d / "corner.spice").write_text(f".include {spice.corner_header()}\n")
    (d / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    (d / "stim.inc").write_text(f"Vvc vctrl 0 PWL({pwl})\n")
    params = {"thold": f"{T_HOLD:.4g}", "thalf": f"{T_HOLD / 2:.4g}", "tup": f"{t_up0:.4g}",
              "tdn": f"{t_dn0:.4g}", "tend": f"{t_end:.4g}"}
    if seed is not None:
        params.update(seed=seed, mc=1)
    log = spice.run(spice.deck_params(DECK, params), d, "wincmp")
    r = {k: spice.meas(log, k) for k in ("vmid_v", "ileak", "vlf", "vhr", "vhf", "vlr", "idd")}
    # threshold: centre of its two trip points; hysteresis: their distance
    r["vh"] = (r["vhr"] + r["vhf"]) / 2
    r["vl"] = (r["vlf"] + r["vlr"]) / 2
    r["hyst_h"] = (r["vhr"] - r["vhf"]) * 1e3
    r["hyst_l"] = (r["vlf"] - r["vlr"]) * 1e3
    r["err"] = max(abs(r["vh"] - 0.60 * vdd), abs(r["vl"] - 0.30 * vdd)) * 1e3
    print(f"# {name}: VL = {r['vl']:.5f} V (trips {r['vlr']:.5f}/{r['vlf']:.5f}), VH = {r['vh']:.5f} V "
          f"(trips {r['vhf']:.5f}/{r['vhr']:.5f}), hysteresis lo {r['hyst_l']:.2f} mV, hi {r['hyst_h']:.2f} mV, "
          f"error {r['err']:.2f} mV", flush=True)
    return r


def main():
    t_start = time.time()
    vdd = spice.header_vdd(spice.corner_header())
    nom = run_one(vdd)
    seeds = [run_one(vdd, k) for k in SEEDS]
    if len({round(r["vh"], 7) for r in seeds}) < 2:
        raise spice.SimulationError("mismatch runs gave identical thresholds: mismatch is not applied")
    hyst = [h for r in [nom] + seeds for h in (r["hyst_h"], r["hyst_l"])]

    # nominal thresholds and mid tap
    spice.emit("vl_v", nom["vl"])
    spice.emit("vh_v", nom["vh"])
    spice.emit("vmid_v", nom["vmid_v"])
    # worst |threshold - 0.30 or 0.60 vdd|, seeds and nominal
    spice.emit("wincmp_err_mv", max(r["err"] for r in seeds))
    spice.emit("wincmp_err_nom_mv", nom["err"])
    # hysteresis: nominal mean of hi and lo, range over every run
    spice.emit("hyst_mv", (nom["hyst_h"] + nom["hyst_l"]) / 2)
    spice.emit("hyst_min_mv", min(hyst))
    spice.emit("hyst_max_mv", max(hyst))
    # ladder and ibcmp included, over the sweep
    spice.emit("wincmp_power_uw", -nom["idd"] * vdd * 1e6)
    # the vctrl input's share of vctrl's leakage, at 0.45 vdd
    spice.emit("wincmp_leak_na", abs(nom["ileak"]) * 1e9)
    spice.emit("wincmp_wall_s", time.time() - t_start, "{:.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "wincmp")
