#!/usr/bin/env python3
"""Bias bench: the beta multiplier's start-up from a zero-current state on a supply ramp.

At trim code 0 and at code 63: an operating point at the corner's vdd gives each output current's settled
value; then a transient ramps the supply from 0 V to vdd over 200 ns through the bench's source (with a
10 ohm source resistance) and holds it 200 ns more. The trim code comes from ideal sources that follow the
supply, through two-inverter drivers on the ramped supply. ibias drives a 4-fin nmos diode (the ring's),
ibcp, ibdcc and ibcmp 2-fin nmos diodes (the pump's, detector's and comparator's).
start_ok = 1 when, at both codes, every output current at the end of the ramp run is within 10 % of its
operating-point value and the operating point is not the zero-current state; else 0.
Prints start_ok and the currents at code 0 and 63 (ibias_ua_t0, ibias_ua_t63, ibcp_ua, ibdcc_ua, ibcmp_ua,
their end-of-ramp errors), the bias power, and the wall and ngspice CPU time (wall_s, cpu_s).
"""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import spice  # noqa: E402

T_RAMP = 200e-9
T_END = 400e-9
# At 0.2 ns the ramp at tt stopped on "timestep too small" at vdd near 0.4 V, as the ring-current mix
# came up (code 0); 0.05 ns runs through at every corner.
T_MAX = "0.05n"
OUTS = ["ibias", "ibcp", "ibdcc", "ibcmp"]

DECK = """* bias bench: supply ramp from 0 V
.include {header}
.include {netlist}
.param code=0 ramp=1
.subckt bench_drv a y vdd vss
Ndp m a vdd vdd pmos_lvt nfin=2
Ndn m a vss vss nmos_lvt nfin=2
Nep y m vdd vdd pmos_lvt nfin=2
Nen y m vss vss nmos_lvt nfin=2
.ends bench_drv
* supply: ideal PWL (or dc for the operating point) through 10 ohm
vsup vs 0 dc {{vdd}} pwl(0 0 {tr} {{vdd}} {te} {{vdd}})
rsup vs vdd 10
vss vss 0 0
* trim code inputs: ideal PWL ramps with the supply (code bit x vdd), then the drivers
.param b0={{code-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)-2*floor(code/32)}} b5={{floor(code/32)}}
vi0 t0i 0 dc {{vdd*b0}} pwl(0 0 {tr} {{vdd*b0}} {te} {{vdd*b0}})
vi1 t1i 0 dc {{vdd*b1}} pwl(0 0 {tr} {{vdd*b1}} {te} {{vdd*b1}})
vi2 t2i 0 dc {{vdd*b2}} pwl(0 0 {tr} {{vdd*b2}} {te} {{vdd*b2}})
vi3 t3i 0 dc {{vdd*b3}} pwl(0 0 {tr} {{vdd*b3}} {te} {{vdd*b3}})
vi4 t4i 0 dc {{vdd*b4}} pwl(0 0 {tr} {{vdd*b4}} {te} {{vdd*b4}})
vi5 t5i 0 dc {{vdd*b5}} pwl(0 0 {tr} {{vdd*b5}} {te} {{vdd*b5}})
xd0 t0i t0 vdd vss bench_drv
xd1 t1i t1 vdd vss bench_drv
xd2 t2i t2 vdd vss bench_drv
xd3 t3i t3 vdd vss bench_drv
xd4 t4i t4 vdd vss bench_drv
xd5 t5i t5 vdd vss bench_drv
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss bias
* loads: 0 V sources measure each current into its receiving diode
vmib ibias lib 0
vmcp ibcp lcp 0
vmdc ibdcc ldc 0
vmcm ibcmp lcm 0
Nlib lib lib vss vss nmos_lvt nfin=4
Nlcp lcp lcp vss vss nmos_lvt nfin=2
Nldc ldc ldc vss vss nmos_lvt nfin=2
Nlcm lcm lcm vss vss nmos_lvt nfin=2
* rshunt: at ff -40 C the operating point at code 63 found no solution by gmin or source stepping, and
* ngspice's fallback transient op returned every node at 0 V, the supply too; 1 TOhm on every node (0.7 pA
* at most, against microamp outputs) let it converge. With the ring-current mix it failed again there, and
* converges with 1000 Newton iterations in place of the default 100 (itl1).
.options method=trap rshunt=1e12 itl1=1000
.control
set wr_singlescale
set wr_vecnames
{loop}
.endc
.end
"""


def main():
    t0 = time.time()
    rd = spice.run_dir("bias")
    loop = ["save i(vmib) i(vmcp) i(vmdc) i(vmcm) i(vsup) v(vdd)"]
    codes = (0, 63)
    for c in codes:
        loop += [f"alterparam code={c}", "reset", "op",
                 f"wrdata op{c}.txt i(vmib) i(vmcp) i(vmdc) i(vmcm) i(vsup) v(vdd)",
                 "reset", f"tran 0.1n {T_END:.4g} 0 {T_MAX} uic",
                 f"wrdata ramp{c}.txt i(vmib) i(vmcp) i(vmdc) i(vmcm) v(vdd)"]
    deck = DECK.format(header=spice.corner_header(), netlist=spice.cells_netlist(), tr=f"{T_RAMP:.4g}",
                       te=f"{T_END:.4g}", loop="\n".join(loop))
    spice.run(deck, rd, "bias", expect=[f"{k}{c}.txt" for c in codes for k in ("op", "ramp")])
    vdd = float(spice.env("SIGNOFF_VDD"))
    ok = 1
    for c in codes:
        op = spice.read_wrdata(rd / f"op{c}.txt", OUTS + ["isup", "vdd"])
        if abs(op["vdd"][-1] - vdd) > 0.01 * vdd:
            # an operating point without a solution can come back with the supply node at 0 V: no figure
            raise spice.SimulationError(f"operating point at code {c} did not converge: vdd node at "
                                        f"{op['vdd'][-1]:.4g} V, not {vdd:.4g} V")
        tr = spice.read_wrdata(rd / f"ramp{c}.txt", OUTS + ["vdd"])
        if tr["time"][-1] < 0.999 * T_END:
            raise spice.SimulationError(f"ramp run at code {c} stopped at {tr['time'][-1]:.3g} s")
        for n in OUTS:
            i_op = op[n][-1]
            i_end = tr[n][-1]
            err = abs(i_end - i_op) / abs(i_op) * 100 if i_op != 0 else float("inf")
            spice.emit(f"{n}_ua_t{c}", i_op * 1e6)
            spice.emit(f"{n}_end_err_pct_t{c}", err)
            if not (i_op > 0.5e-6 and err <= 10):
                ok = 0
        spice.emit(f"bias_power_mw_t{c}", -op["isup"][-1] * vdd * 1e3)
    spice.emit("start_ok", ok)
    spice.emit_times(t0)


if __name__ == "__main__":
    spice.bench_main(main, "bias")
