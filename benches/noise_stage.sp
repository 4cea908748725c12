* ==============================================================================
* noise_stage.sp        device noise of one starved ring stage, frozen
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
.include corner.spice

* input, output and both starving gates held at one instant of the free-running transient
.param v1=0.35 v2=0.35 vtn=0.3 vpb=0.4

vdd vdd 0 {vdd}
vss vss 0 0
vin s1 0 dc {v1} ac 1
vgn vtn 0 {vtn}
vgp vpb 0 {vpb}

* ------------------------------------------------------------------------------
* stage b of spice/vco_ring.sp (s1 -> s2), its devices copied; s2 held and its current sensed
* ------------------------------------------------------------------------------
* The tuning stage's and the bias's noise reaches vtn and vpb and is taken in noise_tune.sp, so both gates
* are held here.
Npbs bp vpb vdd vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npb s2 s1 bp vdd pmos_lvt nfin=6 delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nnb s2 s1 bn vss nmos_lvt nfin=6 delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nnbv bn vtn vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwb_bp bp vss {cwire}
Cwb_bn bn vss {cwire}
vh2 s2 0 {v2}
Hs2 is2 0 vh2 1

* ------------------------------------------------------------------------------
* run: each device's current noise into s2, flicker (1overf) apart from the rest
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
noise v(is2) vin dec 1 1e5 1e7 1
setplot previous
wrdata stage.txt all
.endc
.end
