* ==============================================================================
* loop.sp               Loop bench: the whole MDLL locking from preset codes
* ==============================================================================
* corner.spice: the corner header; cells.spice: the leaf cells; top.spice: spice/mdll.sp, then
* benches/loop_top.inc
* stim.spice: ref's PWL (vref, refi), the trim sources t0..t5 and inj_en, written by benches/loop.py
.include corner.spice
.include cells.spice
.include top.spice
.include stim.spice

.param ndiv=14 band=6 vstart=0.3 vcont0={0.5*vdd}
* rstb and vc_hold release 1 ns after a ref falling edge, when fb has answered it, so the release cannot race
* an fb edge into the count; cp_en (also the PFD's reset) one reference cycle later
.param trel=6n tcp=10n tstop=20n tstep=2p tedge=20p

.options method=trap klu

vrst  rstb    0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
vhold vc_hold 0 0
vcpen cp_en   0 pwl(0 0 {tcp} 0 {tcp+tedge} {vdd})

* filter at the preset vctrl (the start error), the corrector's control near its settled value
.ic v(xdut.vctrl)={vstart} v(xdut.xlpf.rz)={vstart} v(xdut.vcont)={vcont0}

.save v(ref) v(xdut.refg) v(xdut.fbg) v(ck_out) v(xdut.vctrl) v(fb) i(vdd) v(xdut.sel) v(xdut.selb) v(xdut.xring.mx) v(pe_early)
+ v(pe_late)
.tran {tstep} {tstop} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(xdut.refg) v(xdut.fbg) v(ck_out) v(xdut.vctrl) v(fb) i(vdd) v(pe_early) v(pe_late)
wrdata mux.dat v(xdut.sel) v(xdut.selb) v(xdut.xring.mx)
.endc
.end
