* ==============================================================================
* div.sp                Divider bench: one N and one fb frequency
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: divider
* div_stim.inc: fb, ref, rstb and inj_en sources (Vfb, Vref, Vrstb, Vinj), PWL levels 0 or 1 x vdd with
* 15 ps edges; the default is the bench's first run (N = 14, 3.5 GHz, rstb racing fb's rise in reset)
.include corner.spice
.include cells.spice
.options method=trap

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.param ndiv=14
.param tstop=17000.0p

* ------------------------------------------------------------------------------
* bench drivers and loads
* ------------------------------------------------------------------------------
* supplies ramp up from 0 V (no operating point: the count's dynamic nodes make it a poor DC problem);
* the divider on its own supply for its power
Vdd vdd 0 PWL(0 0 50p {vdd})
Vdd_div vddd 0 PWL(0 0 50p {vdd})

* two inverters from an ideal source, the second 1 fin for starved-stage-like edges
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=1 delvtrand=0
Cm m vss {cwire}
Cout out vss {3*cwire}
.ends bdrv

* one NAND2 input (2 fins), the other input held high: the ring's mux on sel and selb, the PFD on fbg
* and refg
.subckt bnand a vdd vss
Np1 y a vdd vdd pmos_lvt nfin=2 delvtrand=0
Np2 y vdd vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 y a k vss nmos_lvt nfin=2 delvtrand=0
Nn2 k vdd vss vss nmos_lvt nfin=2 delvtrand=0
Cy y vss {cwire}
Ck k vss {cwire}
.ends bnand

* fb, ref, rstb and inj_en
.include div_stim.inc

* divide ratio, each bit through a bench driver (two inversions)
Vc0 c0s 0 {(ndiv-2*floor(ndiv/2))*vdd}
Vc1 c1s 0 {(floor(ndiv/2)-2*floor(ndiv/4))*vdd}
Vc2 c2s 0 {(floor(ndiv/4)-2*floor(ndiv/8))*vdd}
Vc3 c3s 0 {(floor(ndiv/8)-2*floor(ndiv/16))*vdd}
Vc4 c4s 0 {(floor(ndiv/16)-2*floor(ndiv/32))*vdd}
Xdfb fbs fb vdd 0 bdrv
Xdref refs ref vdd 0 bdrv
Xdrs rstbs rstb vdd 0 bdrv
Xdinj injs inj_en vdd 0 bdrv
Xdc0 c0s n0 vdd 0 bdrv
Xdc1 c1s n1 vdd 0 bdrv
Xdc2 c2s n2 vdd 0 bdrv
Xdc3 c3s n3 vdd 0 bdrv
Xdc4 c4s n4 vdd 0 bdrv

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
Xdut fb ref n0 n1 n2 n3 n4 rstb inj_en sel selb fbg refg vddd 0 divider
Xl1 sel vdd 0 bnand
Xl2 selb vdd 0 bnand
Xl3 fbg vdd 0 bnand
Xl4 refg vdd 0 bnand

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* 2 ps at every frequency: at ss_105c, 6.5 GHz, N = 18 (race release) 1 ps read the same count, a sel
* margin 0.11 ps wider and a path skew 0.007 ps larger, at twice the CPU time
.save v(fb) v(ref) v(sel) v(selb) v(fbg) v(refg) i(Vdd_div)
.tran 2p {tstop} 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(fb) v(ref) v(sel) v(selb) v(fbg) v(refg) i(Vdd_div)
.endc
.end
