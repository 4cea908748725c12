* ==============================================================================
* loop_free.sp          Loop bench: the whole top free-running at a held vctrl
* ==============================================================================
* corner.spice: the corner header; cells.spice: the leaf cells; top.spice: spice/mdll.sp, then
* benches/loop_top.inc
.include corner.spice
.include cells.spice
.include top.spice

* PLL mode, pump parked, divider in reset: every block loads the ring as in the loop
.param ndiv=14 band=8 trim=31 vctrl=0.3 vcont0={0.5*vdd} tstop=3.5n tstep=2p

.options method=trap klu

vref  refi    0 0
vt0   t0      0 {bit(trim, 0)*vdd}
vt1   t1      0 {bit(trim, 1)*vdd}
vt2   t2      0 {bit(trim, 2)*vdd}
vt3   t3      0 {bit(trim, 3)*vdd}
vt4   t4      0 {bit(trim, 4)*vdd}
vt5   t5      0 {bit(trim, 5)*vdd}
vrst  rstb    0 0
vhold vc_hold 0 0
vcpen cp_en   0 0
vinj  inj_en  0 0

.ic v(xdut.vctrl)={vctrl} v(xdut.xlpf.rz)={vctrl} v(xdut.vcont)={vcont0}

.save v(fb) v(xdut.vctrl)
.tran {tstep} {tstop} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(fb) v(xdut.vctrl)
.endc
.end
