* ==============================================================================
* noise_cp.sp           pump and filter noise onto vctrl
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: bias, cp and lpf
.include corner.spice
.include cells.spice

.param vc=0.315 code=32 rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* bias at trim 32, its outputs into diodes like their users' inputs
* ------------------------------------------------------------------------------
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*floor(code/32)}
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss bias
Nlib ibias ibias vss vss nmos_lvt nfin=16
Nldc ibdcc ibdcc vss vss nmos_lvt nfin=2
Nlcm ibcmp ibcmp vss vss nmos_lvt nfin=2

* ------------------------------------------------------------------------------
* pump in MDLL mode, both sources on vctrl (the reset pulse), vctrl held and its current sensed
* ------------------------------------------------------------------------------
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
ven en 0 {vdd}
vinj inj_en 0 {vdd}
xcp up upb dn dnb ibcp en inj_en vcp vdd vss cp
vhc vcp 0 dc {vc} ac 1
Hcp icp 0 vhc 1

* ------------------------------------------------------------------------------
* filter in MDLL mode, vctrl free (a 1 Tohm return sets its level; its noise is not counted)
* ------------------------------------------------------------------------------
vhold vc_hold 0 0
vvm vmid 0 {0.45*vdd}
xlpf vf vc_hold inj_en vmid vdd vss lpf
vfs vfs 0 {vc}
Rfs vf vfs 1e12

* ------------------------------------------------------------------------------
* run: every device's part, flicker (1overf) apart from the rest
* ------------------------------------------------------------------------------
.options rshunt={rshunt}
.control
set wr_singlescale
set wr_vecnames
noise v(icp) vhc dec 5 1e4 1e9 1
setplot previous
wrdata cp.txt all
setplot const
noise v(vf) vhc dec 5 1e4 1e9 1
setplot previous
wrdata lpf.txt all
.endc
.end
