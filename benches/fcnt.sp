* ==============================================================================
* fcnt.sp               Ring-cycle counter bench: one count window
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: fcnt
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* fb: an ideal clock at ffb, first rise at tfb (not a multiple of the reference period, so cnt_en is
* asynchronous to fb)
.param ffb=4e9 tfb=0.137n tedge=15p
* cnt_en: high from ten for tw, both edges on 250 MHz reference edges
.param ten=2n tw=8n
* rst pulses: the first at the start, the second after the read; height 0 for none
.param trs1=0.2n tre1=0.7n rs1=1 trs2=100n tre2=101n rs2=0
* count and ovf at the start (cleared by the first rst pulse where there is one)
.param preset=0 ovfset=0
.param tstop=14.5n tmax=2p

* ------------------------------------------------------------------------------
* bench drivers and loads
* ------------------------------------------------------------------------------
* two inverters from an ideal source, the second 1 fin for starved-stage-like edges
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=1 delvtrand=0
Cm m vss {cwire}
Cout out vss {3*cwire}
.ends bdrv
* the logic's input on each count bit: one 1-fin inverter
.subckt bload a vdd vss
Np1 y a vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn1 y a vss vss nmos_lvt nfin=1 delvtrand=0
Cy y vss {cwire}
.ends bload

vdd vdd 0 {vdd}
vdf vddf 0 {vdd}

* fb
vfb fbs 0 pulse(0 {vdd} {tfb-tedge/2} {tedge} {tedge} {0.5/ffb-tedge} {1/ffb})
xdfb fbs fb vdd 0 bdrv

* cnt_en and rst
ven ens 0 pwl(0 0 {ten-tedge/2} 0 {ten+tedge/2} {vdd} {ten+tw-tedge/2} {vdd} {ten+tw+tedge/2} 0)
xden ens cnt_en vdd 0 bdrv
vrs rsts 0 pwl(0 0 {trs1} 0 {trs1+tedge} {rs1*vdd} {tre1} {rs1*vdd} {tre1+tedge} 0
+ {trs2} 0 {trs2+tedge} {rs2*vdd} {tre2} {rs2*vdd} {tre2+tedge} 0)
xdrs rsts rst vdd 0 bdrv

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
xdut fb cnt_en rst c0 c1 c2 c3 c4 c5 c6 c7 c8 ovf vddf 0 fcnt
xl0 c0 vdd 0 bload
xl1 c1 vdd 0 bload
xl2 c2 vdd 0 bload
xl3 c3 vdd 0 bload
xl4 c4 vdd 0 bload
xl5 c5 vdd 0 bload
xl6 c6 vdd 0 bload
xl7 c7 vdd 0 bload
xl8 c8 vdd 0 bload
xl9 ovf vdd 0 bload

* start state (the run starts from it, no operating point: the prescaler's TSPC nodes are dynamic and
* ngspice finds no DC solution for them)
* drivers low, fb / 2 and fb / 4 low with fbn high, retimer holding cnt_en = 0, rst low
.ic v(xdfb.m)={vdd} v(fb)=0 v(xden.m)={vdd} v(cnt_en)=0 v(xdrs.m)={vdd} v(rst)=0
.ic v(xdut.fbn)={vdd} v(xdut.a1)={vdd} v(xdut.x1)=0 v(xdut.y1)={vdd} v(xdut.e1)=0 v(xdut.h1)=0 v(xdut.q2)=0
.ic v(xdut.a2)={vdd} v(xdut.x2)={vdd} v(xdut.y2)={vdd} v(xdut.h2)=0 v(xdut.q4)=0 v(xdut.q4b)={vdd}
.ic v(xdut.ra1)=0 v(xdut.rb1)={vdd} v(xdut.rc1)=0 v(xdut.rs1)={vdd} v(xdut.en_s)=0 v(xdut.ru1)={vdd}
.ic v(xdut.ra2)=0 v(xdut.rb2)={vdd} v(xdut.rc2)=0 v(xdut.rs2)={vdd} v(xdut.en_r)=0 v(xdut.ru2)={vdd}
.ic v(xdut.gclkb)={vdd} v(xdut.gclk)=0 v(xdut.rstb)={vdd}

* count: bits of preset and ovfset. A bit's slave holds it; its master holds it too while the bit's
* clock (the lower bit inverted) is high, and its next value (ovf: 1) while the clock is low.
.param b0={floor(preset/1)-2*floor(preset/2)} b1={floor(preset/2)-2*floor(preset/4)}
.param b2={floor(preset/4)-2*floor(preset/8)} b3={floor(preset/8)-2*floor(preset/16)}
.param b4={floor(preset/16)-2*floor(preset/32)} b5={floor(preset/32)-2*floor(preset/64)}
.param b6={floor(preset/64)-2*floor(preset/128)} b7={floor(preset/128)-2*floor(preset/256)}
.param b8={floor(preset/256)-2*floor(preset/512)} b9={ovfset}
.param k0=0 k1={1-b0} k2={1-b1} k3={1-b2} k4={1-b3} k5={1-b4} k6={1-b5} k7={1-b6} k8={1-b7} k9={1-b8}
.param m0={k0*b0+(1-k0)*(1-b0)} m1={k1*b1+(1-k1)*(1-b1)} m2={k2*b2+(1-k2)*(1-b2)}
.param m3={k3*b3+(1-k3)*(1-b3)} m4={k4*b4+(1-k4)*(1-b4)} m5={k5*b5+(1-k5)*(1-b5)}
.param m6={k6*b6+(1-k6)*(1-b6)} m7={k7*b7+(1-k7)*(1-b7)} m8={k8*b8+(1-k8)*(1-b8)}
.param m9={k9*b9+1-k9}
.ic v(c0)={vdd*b0} v(xdut.sf0)={vdd*(1-b0)} v(xdut.sa0)={vdd*(1-b0)} v(xdut.ma0)={vdd*m0} v(xdut.mb0)={vdd*(1-m0)} v(xdut.mf0)={vdd*m0}
.ic v(c1)={vdd*b1} v(xdut.sf1)={vdd*(1-b1)} v(xdut.sa1)={vdd*(1-b1)} v(xdut.ma1)={vdd*m1} v(xdut.mb1)={vdd*(1-m1)} v(xdut.mf1)={vdd*m1}
.ic v(c2)={vdd*b2} v(xdut.sf2)={vdd*(1-b2)} v(xdut.sa2)={vdd*(1-b2)} v(xdut.ma2)={vdd*m2} v(xdut.mb2)={vdd*(1-m2)} v(xdut.mf2)={vdd*m2}
.ic v(c3)={vdd*b3} v(xdut.sf3)={vdd*(1-b3)} v(xdut.sa3)={vdd*(1-b3)} v(xdut.ma3)={vdd*m3} v(xdut.mb3)={vdd*(1-m3)} v(xdut.mf3)={vdd*m3}
.ic v(c4)={vdd*b4} v(xdut.sf4)={vdd*(1-b4)} v(xdut.sa4)={vdd*(1-b4)} v(xdut.ma4)={vdd*m4} v(xdut.mb4)={vdd*(1-m4)} v(xdut.mf4)={vdd*m4}
.ic v(c5)={vdd*b5} v(xdut.sf5)={vdd*(1-b5)} v(xdut.sa5)={vdd*(1-b5)} v(xdut.ma5)={vdd*m5} v(xdut.mb5)={vdd*(1-m5)} v(xdut.mf5)={vdd*m5}
.ic v(c6)={vdd*b6} v(xdut.sf6)={vdd*(1-b6)} v(xdut.sa6)={vdd*(1-b6)} v(xdut.ma6)={vdd*m6} v(xdut.mb6)={vdd*(1-m6)} v(xdut.mf6)={vdd*m6}
.ic v(c7)={vdd*b7} v(xdut.sf7)={vdd*(1-b7)} v(xdut.sa7)={vdd*(1-b7)} v(xdut.ma7)={vdd*m7} v(xdut.mb7)={vdd*(1-m7)} v(xdut.mf7)={vdd*m7}
.ic v(c8)={vdd*b8} v(xdut.sf8)={vdd*(1-b8)} v(xdut.sa8)={vdd*(1-b8)} v(xdut.ma8)={vdd*m8} v(xdut.mb8)={vdd*(1-m8)} v(xdut.mf8)={vdd*m8}
.ic v(ovf)={vdd*b9} v(xdut.sf9)={vdd*(1-b9)} v(xdut.sa9)={vdd*(1-b9)} v(xdut.ma9)={vdd*m9} v(xdut.mb9)={vdd*(1-m9)} v(xdut.mf9)={vdd*m9}

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options method=trap
.save v(fb) v(cnt_en) v(rst) v(xdut.q4) v(xdut.en_r) v(xdut.gclk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
+ v(c6) v(c7) v(c8) v(ovf) i(vdf)
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata fcnt.txt v(fb) v(cnt_en) v(rst) v(xdut.q4) v(xdut.en_r) v(xdut.gclk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(ovf) i(vdf)
.endc
.end
