"""Window comparator bench (cell wincmp): thresholds, hysteresis, power, input leakage, with mismatch.

One ngspice transient a run. vctrl comes from an ideal PWL source (an analog level: in the loop the filter
holds it): 200 ns at 0.45 x vdd (the input leakage is averaged over its last 100 ns, from the source's
current), down to 0.25 x vdd, then up to 0.65 x vdd and back down, at 1 mV/ns except within 0.03 x vdd
of 0.30 and 0.60 x vdd, crossed at 0.056 mV/ns every time (so the comparators' delay moves a trip point by
well under 1 mV). Maximum step 0.02 ns: at 0.05-0.1 ns ngspice stopped with "timestep too small" as an
output flipped (cause not found; the failure moved with the step, not with added capacitance). gminsteps=20:
one seed's operating point failed with the default 10 gmin steps. ibcmp is an ideal 2 uA
source into the block's diode: it stands in for the bias block's pmos mirror output. hi and lo each
drive a bench inverter (the logic's synchroniser input); vmid carries 1 fF (the filter's T-switch).

Trip points: vctrl where hi crosses vdd/2 rising (sweep up) and falling (sweep down), and the same for lo.
A threshold is the centre of its two trip points, the hysteresis their distance.

Runs: one nominal (mc = 0), then 10 fixed seeds with mc = 1 (.option seed=K before the corner header,
since ngspice keeps the first seed it reads, and .param mc=1 after it).

Prints:
  vl_v, vh_v, vmid_v     nominal thresholds and mid tap (vmid at the start, vctrl = 0.45 vdd)
  wincmp_err_mv          worst |threshold - 0.30 vdd| or |threshold - 0.60 vdd| over the 10 seeds
  wincmp_err_nom_mv      the same, nominal run
  hyst_mv                nominal hysteresis, mean of hi and lo; hyst_min_mv and hyst_max_mv over all runs
  wincmp_power_uw        supply power including the ladder and the 2 uA of ibcmp, nominal, over the sweep
  wincmp_leak_na         |current into the vctrl input| at 0.45 vdd, nominal (its share of vctrl's leakage)
  wincmp_wall_s          wall time of the bench
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from luarin import spice  # noqa: E402

SEEDS = tuple(range(1, 11))
T_HOLD = 200e-9                    # vctrl held at 0.45 vdd (input leakage)
SLOW = 0.056e-3 / 1e-9             # V/s within +-WIN of a threshold
FAST = 1e-3 / 1e-9                 # V/s elsewhere
WIN = 0.03                         # share of vdd each side of 0.30 and 0.60 vdd


def sweep(vdd):
    """vctrl: hold at 0.45 vdd, then down to 0.25 vdd, up to 0.65 vdd and back to 0.25 vdd, at FAST except
    within WIN of 0.30 and 0.60 vdd, crossed at SLOW (every crossing: a fast one stopped ngspice).
    Returns the PWL text, the start times of the up and down sweeps and the end time."""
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


DECK = """* window comparator bench{title}
{seed}
.include {header}
{mc}
.include {netlist}
.options method=trap gminsteps=20

Vdd vdd 0 {{vdd}}
* ideal 2 uA into the block's diode: stands in for the bias block's pmos mirror output
Ibcmp vdd ibcmp 2u
Vvc vctrl 0 PWL({pwl})
Xdut vctrl ibcmp hi lo vmid vdd 0 wincmp
* loads: the logic's synchroniser inputs (one inverter each), the filter's T-switch on vmid
.subckt bload a vdd vss
Np1 y a vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn1 y a vss vss nmos_lvt nfin=1 delvtrand=0
Cy y vss {{cwire}}
.ends bload
Xl1 hi vdd 0 bload
Xl2 lo vdd 0 bload
Cvm vmid 0 1f
.tran 0.02n {t_end:.4g}
.meas tran vmid_v find v(vmid) at={t_hold:.4g}
.meas tran ileak avg i(Vvc) from={t_half:.4g} to={t_hold:.4g}
.meas tran vlf find v(vctrl) when v(lo)={h:.6g} fall=1 td={t_up0:.4g}
.meas tran vhr find v(vctrl) when v(hi)={h:.6g} rise=1 td={t_up0:.4g}
.meas tran vhf find v(vctrl) when v(hi)={h:.6g} fall=1 td={t_dn0:.4g}
.meas tran vlr find v(vctrl) when v(lo)={h:.6g} rise=1 td={t_dn0:.4g}
.meas tran idd avg i(Vdd) from={t_up0:.4g} to={t_end:.4g}
.end
"""


def run_one(vdd, seed=None):
    # the seed goes before the header: ngspice keeps the first .option seed it reads (the header sets seed=1)
    seed_line = "" if seed is None else f".option seed={seed}"
    mc = "" if seed is None else ".param mc=1"
    name = "nominal" if seed is None else f"seed{seed}"
    pwl, t_up0, t_dn0, t_end = sweep(vdd)
    deck = DECK.format(title=f", {name}", seed=seed_line, header=spice.corner_header(), netlist=spice.cells_netlist(), mc=mc,
                       pwl=pwl, t_hold=T_HOLD, t_half=T_HOLD / 2, t_up0=t_up0, t_dn0=t_dn0, t_end=t_end, h=vdd / 2)
    log = spice.run(deck, spice.run_dir(name), "wincmp")
    r = {k: spice.meas(log, k) for k in ("vmid_v", "ileak", "vlf", "vhr", "vhf", "vlr", "idd")}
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
    spice.emit("vl_v", nom["vl"])
    spice.emit("vh_v", nom["vh"])
    spice.emit("vmid_v", nom["vmid_v"])
    spice.emit("wincmp_err_mv", max(r["err"] for r in seeds))
    spice.emit("wincmp_err_nom_mv", nom["err"])
    spice.emit("hyst_mv", (nom["hyst_h"] + nom["hyst_l"]) / 2)
    spice.emit("hyst_min_mv", min(hyst))
    spice.emit("hyst_max_mv", max(hyst))
    spice.emit("wincmp_power_uw", -nom["idd"] * vdd * 1e6)
    spice.emit("wincmp_leak_na", abs(nom["ileak"]) * 1e9)
    spice.emit("wincmp_wall_s", time.time() - t_start, "{:.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "wincmp")
