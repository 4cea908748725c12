* ==============================================================================
* bias.sp               Bias bench: start-up on a supply ramp from 0 V
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: bias
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* bench drivers and sources
* ------------------------------------------------------------------------------
.param code=0

* two inverters on the ramped supply
.subckt bench_drv a y vdd vss
Ndp m a vdd vdd pmos_lvt nfin=2
Ndn m a vss vss nmos_lvt nfin=2
Nep y m vdd vdd pmos_lvt nfin=2
Nen y m vss vss nmos_lvt nfin=2
.ends bench_drv

* supply: 0 V to vdd in 200 ns, held 200 ns more (dc for the operating point), through 10 ohm
vsup vs 0 dc {vdd} pwl(0 0 2e-7 {vdd} 4e-7 {vdd})
rsup vs vdd 10
vss vss 0 0

* trim code: each bit x vdd, ramped with the supply
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
vi0 t0i 0 dc {vdd*b0} pwl(0 0 2e-7 {vdd*b0} 4e-7 {vdd*b0})
vi1 t1i 0 dc {vdd*b1} pwl(0 0 2e-7 {vdd*b1} 4e-7 {vdd*b1})
vi2 t2i 0 dc {vdd*b2} pwl(0 0 2e-7 {vdd*b2} 4e-7 {vdd*b2})
vi3 t3i 0 dc {vdd*b3} pwl(0 0 2e-7 {vdd*b3} 4e-7 {vdd*b3})
vi4 t4i 0 dc {vdd*b4} pwl(0 0 2e-7 {vdd*b4} 4e-7 {vdd*b4})
vi5 t5i 0 dc {vdd*b5} pwl(0 0 2e-7 {vdd*b5} 4e-7 {vdd*b5})
xd0 t0i t0 vdd vss bench_drv
xd1 t1i t1 vdd vss bench_drv
xd2 t2i t2 vdd vss bench_drv
xd3 t3i t3 vdd vss bench_drv
xd4 t4i t4 vdd vss bench_drv
xd5 t5i t5 vdd vss bench_drv

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss bias

* receiving diodes, each current read by a 0 V source: the ring's (4 fins), the pump's, the detector's and
* the comparator's (2 fins)
vmib ibias lib 0
vmcp ibcp lcp 0
vmdc ibdcc ldc 0
vmcm ibcmp lcm 0
Nlib lib lib vss vss nmos_lvt nfin=4
Nlcp lcp lcp vss vss nmos_lvt nfin=2
Nldc ldc ldc vss vss nmos_lvt nfin=2
Nlcm lcm lcm vss vss nmos_lvt nfin=2

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* rshunt: at ff -40 C the operating point at code 63 found no solution by gmin or source stepping, and
* ngspice's fallback transient op returned every node at 0 V, the supply too; 1 TOhm on every node (0.7 pA
* at most, against microamp outputs) let it converge. With the ring-current mix it failed again there, and
* converges with 1000 Newton iterations in place of the default 100 (itl1).
* noopiter: at ss devices, -40 C and 0.665 V the operating point at code 63 failed its plain Newton
* iterations, then gmin and source stepping from where those left it, and ngspice's fallback transient op
* returned every node at 0 V; started straight from gmin stepping it converges (64.30 uA, as the ramp's end).
* tmax: at 0.2 ns the ramp at tt stopped on "timestep too small" at vdd near 0.4 V, as the ring-current
* mix came up (code 0); 0.05 ns runs through at every corner.
* uic: every source is 0 V at t = 0, so all nodes at 0 V is the circuit's own state there (the
* zero-current state); an operating point would take the sources' dc values, the full supply.
.options method=trap rshunt=1e12 itl1=1000 noopiter
.control
set wr_singlescale
set wr_vecnames
save i(vmib) i(vmcp) i(vmdc) i(vmcm) i(vsup) v(vdd)
foreach c 0 63
  alterparam code=$c
  reset
  op
  wrdata op{$c}.txt i(vmib) i(vmcp) i(vmdc) i(vmcm) i(vsup) v(vdd)
  reset
  tran 0.1n 4e-7 0 0.05n uic
  wrdata ramp{$c}.txt i(vmib) i(vmcp) i(vmdc) i(vmcm) v(vdd)
end
.endc
.end
