#!/usr/bin/env python3
# ==============================================================================
# bias.py               Bias bench: start-up from the zero-current state
# ==============================================================================
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import spice  # noqa: E402

DECK = ROOT / "benches" / "bias.sp"
CODES = (0, 63)             # the deck's foreach
T_END = 400e-9              # the deck's ramp run
OUTS = ["ibias", "ibcp", "ibdcc", "ibcmp"]
START_ERR_PCT = 10          # end of the ramp run against the operating point
I_ZERO = 0.5e-6             # an operating point below this is the zero-current state
R_SUP = 10.0                # the deck's rsup, from vsup to vdd


def main():
    t0 = time.time()
    rd = spice.run_dir("bias")
    (rd / "corner.spice").write_text(f".include {spice.corner_header()}\n")
    (rd / "cells.spice").write_text(f".include {spice.cells_netlist()}\n")
    spice.run(DECK.read_text(), rd, "bias", expect=[f"{k}{c}.txt" for c in CODES for k in ("op", "ramp")])
    vdd = float(spice.env("SIGNOFF_VDD"))

    # start_ok: at both codes every output within START_ERR_PCT of its operating point at the ramp's end
    ok = 1
    for c in CODES:
        op = spice.read_wrdata(rd / f"op{c}.txt", OUTS + ["isup", "vdd"])
        v_node = vdd + op["isup"][-1] * R_SUP     # i(vsup) is negative while the supply sources current
        if abs(op["vdd"][-1] - v_node) > 0.01 * vdd:
            # an operating point without a solution can come back with the supply node at 0 V: no figure
            raise spice.SimulationError(f"operating point at code {c} did not converge: vdd node at "
                                        f"{op['vdd'][-1]:.4g} V, not {v_node:.4g} V ({vdd:.4g} V less "
                                        f"{-op['isup'][-1] * 1e3:.3g} mA through {R_SUP:g} ohm)")
        tr = spice.read_wrdata(rd / f"ramp{c}.txt", OUTS + ["vdd"])
        if tr["time"][-1] < 0.999 * T_END:
            raise spice.SimulationError(f"ramp run at code {c} stopped at {tr['time'][-1]:.3g} s")
        for n in OUTS:
            i_op = op[n][-1]
            i_end = tr[n][-1]
            err = abs(i_end - i_op) / abs(i_op) * 100 if i_op != 0 else float("inf")
            spice.emit(f"{n}_ua_t{c}", i_op * 1e6)
            spice.emit(f"{n}_end_err_pct_t{c}", err)
            if not (i_op > I_ZERO and err <= START_ERR_PCT):
                ok = 0
        spice.emit(f"bias_power_mw_t{c}", -op["isup"][-1] * vdd * 1e3)
    spice.emit("start_ok", ok)
    spice.emit_times(t0)


if __name__ == "__main__":
    spice.bench_main(main, "bias")
