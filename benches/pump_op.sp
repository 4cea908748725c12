* ==============================================================================
* pump_op.sp            Pump bench: the pump's slow nodes at vmid
* ==============================================================================
* corner.spice: the corner header; cells.spice: cp
* pb, dmp and nb with both sources in the dump, vctrl at vmid: the start values of pump_mc.sp
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.include cells.spice
.param mc=0
* straight to gmin stepping: a first plain Newton step met a singular matrix at some sizings (ff_m40c, gvp)
.options noopiter

Vdd vdd 0 {vdd}
Ibcp vdd ibcp 1e-05
Vvc vc 0 {0.45*vdd}
Xcp 0 vdd 0 vdd ibcp vdd vdd vc vdd 0 cp

.control
op
print v(xcp.pb) v(xcp.dmp) v(xcp.nb)
quit
.endc
.end
