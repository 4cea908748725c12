# ==============================================================================
# fcnt.py               Ring-cycle counter bench: runs and checks
# ==============================================================================
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "fcnt.sp"
F_TOP = 10.4e9          # 1.2 x the ring's top: band 15 at VH reaches 8.64 GHz (ff, 105 C)
T_EN = 1e-9             # cnt_en rises on a reference edge and falls one or two 250 MHz cycles later
T_READ = 2.5e-9         # read after cnt_en falls: the retimer drains within 1.5 fb / 4 periods
READ_PERIODS = 1.6      # below 2.4 GHz the read waits this many fb / 4 periods instead
T_HOLD = 0.5e-9         # the count must still hold this much later
T_RST = 0.5e-9          # rst pulse of the overflow run
# The first run's rst clears 511 with ovf set: above bit 0 the reset ripples up the count, 9 stages.
RUNS = (
    # name, f_fb, fb's first rise, window, preset, ovf preset, rst at the start, overflow run
    ("f1p6", 1.6e9, 0.173e-9, 8e-9, 37, 0, False, False),     # under band 0 at VL (1.71 GHz, ss -40 C)
    ("f3p5", 3.5e9, 0.137e-9, 4e-9, 511, 1, True, False),
    ("f4p0", 4.0e9, 0.211e-9, 4e-9, 124, 0, False, False),
    ("f4p5", 4.5e9, 0.050e-9, 4e-9, 253, 0, False, False),
    ("top", F_TOP, 0.083e-9, 8e-9, 501, 0, False, True),
)
NAMES = ["fb", "cnt_en", "rst", "q4", "en_r", "gclk"] + [f"c{k}" for k in range(9)] + ["ovf", "i_vdd"]


def sample(w, name, when):
    return np.interp(when, w["time"], w[name])


def read(w, when, vdd):
    """Count and ovf at `when`; None where a bit is between 10 % and 90 % of vdd."""
    v = [sample(w, f"c{k}", when) for k in range(9)] + [sample(w, "ovf", when)]
    if any(0.1 * vdd < x < 0.9 * vdd for x in v):
        return None
    bits = [x > vdd / 2 for x in v]
    return int(sum(b << k for k, b in enumerate(bits[:9]))), bool(bits[9])


def t_read(f):
    return max(T_READ, READ_PERIODS * 4 / f)


def check(name, f, t_w, preset, ovf0, rst0, top, w, vdd):
    """Errors of one run, and for the overflow run whether every ovf check held.

    The expected count is the preset plus the q4 rises that found en_r high, read from the run itself.
    """
    t = w["time"]
    errors, overflow_ok = [], None
    t_fall = T_EN + t_w

    start = f"{preset}, ovf {ovf0}" + (", cleared by rst" if rst0 else "")
    if rst0:
        if read(w, T_EN - 0.1e-9, vdd) != (0, False):
            errors.append("rst at the start did not clear the count and ovf")
        preset, ovf0 = 0, 0

    # passed edges: q4 rises with en_r high, en_r settled at each
    q4 = measure.crossings(t, w["q4"], vdd / 2, "rise")
    q4 = q4[q4 < t_fall + t_read(f)]
    en = sample(w, "en_r", q4)
    if np.any((en > 0.1 * vdd) & (en < 0.9 * vdd)):
        errors.append("en_r changing at a q4 rise")
    passed = q4[en > vdd / 2]
    n = len(passed)

    # gated clock: one full pulse per passed edge, none later
    g_up = measure.crossings(t, w["gclk"], vdd / 2, "rise")
    g_dn = measure.crossings(t, w["gclk"], vdd / 2, "fall")
    if len(g_up) != n:
        errors.append(f"{len(g_up)} gclk rises for {n} passed edges")
    for a in g_up:
        b = g_dn[g_dn > a]
        b = b[0] if len(b) else t[-1]
        if w["gclk"][(t >= a) & (t <= b)].max(initial=0.0) < 0.9 * vdd:
            errors.append(f"runt gclk pulse at {a * 1e9:.3f} ns")

    # cnt_en window as it reaches fcnt
    e_up = measure.crossings(t, w["cnt_en"], vdd / 2, "rise")
    e_dn = measure.crossings(t, w["cnt_en"], vdd / 2, "fall")
    if len(e_up) != 1 or len(e_dn) != 1:
        raise spice.SimulationError(f"{name}: cnt_en has {len(e_up)} rises and {len(e_dn)} falls")
    window = e_dn[0] - e_up[0]
    if abs(n - f / 4 * window) > 1:
        errors.append(f"{n} passed edges against f/4 x window = {f / 4 * window:.2f}")

    expect = ((preset + n) % 512, bool(ovf0) or preset + n >= 512)
    got = read(w, t_fall + t_read(f), vdd)
    held = read(w, t_fall + t_read(f) + T_HOLD, vdd)
    if got is None:
        errors.append("unsettled bit at the read")
    elif got != expect:
        errors.append(f"read {got[0]} ovf {int(got[1])}, expected {expect[0]} ovf {int(expect[1])}")
    if held != got:
        errors.append(f"count did not hold after the read ({held})")

    # overflow run: ovf low up to the wrap, high at every passed edge after it, at the read and after the
    # hold; rst after the read clears the count and ovf
    if top:
        # passed edge k_wrap (1-based) takes the count to 512; ovf is sampled at each passed edge's rise,
        # before that edge acts
        k_wrap = 512 - preset
        ovf_at = sample(w, "ovf", passed)
        ovf_ok = (n > k_wrap and np.all(ovf_at[:k_wrap] < 0.1 * vdd) and np.all(ovf_at[k_wrap:] > 0.9 * vdd)
                  and got is not None and got[1] and held is not None and held[1])
        cleared = read(w, t[-1], vdd) == (0, False)
        if not cleared:
            errors.append("rst after the read did not clear the count and ovf")
        overflow_ok = bool(ovf_ok and cleared)
        print(f"# {name}: wrap at passed edge {k_wrap} of {n}, ovf after it at {n - k_wrap} passed edges, "
              f"at the read and {T_HOLD * 1e9:.1f} ns later; cleared by rst: {cleared}; overflow checks "
              f"{'held' if overflow_ok else 'failed'}")

    print(f"# {name}: f_fb {f / 1e9:.2f} GHz, start {start}, window {window * 1e9:.3f} ns, "
          f"passed edges {n} (f/4 x window {f / 4 * window:.2f}), read {got}, expected {expect}, "
          f"errors {len(errors)}", flush=True)
    for e in errors:
        print(f"#   {name} error: {e}", flush=True)
    return errors, overflow_ok


def main():
    t_start = time.time()
    vdd = spice.header_vdd()
    errors, overflow, power = 0, 0, None
    for name, f, t_fb, t_w, preset, ovf0, rst0, top in RUNS:
        t_rst = T_EN + t_w + t_read(f) + T_HOLD
        t_stop = t_rst + (T_RST + 0.5e-9 if top else 0)
        params = {"ffb": f"{f:.6g}", "tfb": f"{t_fb:.4g}", "ten": f"{T_EN:.4g}", "tw": f"{t_w:.4g}",
                  "rs1": int(rst0), "trs2": f"{t_rst:.4g}", "tre2": f"{t_rst + T_RST:.4g}", "rs2": int(top),
                  "preset": preset, "ovfset": ovf0, "tstop": f"{t_stop:.4g}",
                  "tmax": f"{min(5e-12, 1 / f / 40):.3g}"}
        d = spice.run_dir(name)
        (d / "corner.spice").write_text(f".include {spice.corner_header()}\n")
        (d / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
        spice.run(spice.deck_params(DECK, params), d, "fcnt", expect=("fcnt.txt",))
        w = spice.read_wrdata(d / "fcnt.txt", NAMES)
        errs, ok = check(name, f, t_w, preset, ovf0, rst0, top, w, vdd)
        errors += len(errs)
        if top:
            overflow = int(bool(ok))
        if abs(f - 4e9) < 1:
            # whole fb / 4 periods while counting
            t0, t1 = T_EN + 2e-9, T_EN + t_w
            m = (w["time"] >= t0) & (w["time"] <= t1)
            power = -np.trapezoid(w["i_vdd"][m], w["time"][m]) / (t1 - t0) * vdd
    if power is None or power <= 0:
        raise spice.SimulationError("no 4 GHz power figure")
    spice.emit("fcnt_errors", errors, "{:d}")
    spice.emit("fcnt_overflow", overflow, "{:d}")
    spice.emit("fcnt_power_uw", power * 1e6, "{:.2f}")
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "fcnt")
