* ==============================================================================
* ring_inj.sp           ring-only injection: memory of the injected edge
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: vco_ring and bias
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* operating point and injection timing
* ------------------------------------------------------------------------------
.param band=8 code=32 vc=0.2787
.param tref=4n t0=1n tedge=20p
* injections 1 and 2: ref edge offsets d1, d2; w0, w1, w2: where refc's start edge and fb's first two
* injected rises are expected; all against the nominal edges t0 + k*tref
.param d1=0 d2=0 w0=45p w1=45p w2=45p
* select window against the expected fb rise, as the divider times it at tt: opens about 40 ps after fb's
* previous fall (100 ps before the rise at 3.5 GHz) and closes 46 ps after the rise; sel leads selb as the
* window opens and trails it as the window closes (both high at each change)
.param topen=-100p tclose=46p tov=10p
.param t1={t0+tref} t2={t0+2*tref} t3={t0+3*tref}
.param tstop={t3+0.25n} tmax=2p

* ------------------------------------------------------------------------------
* bench drivers
* ------------------------------------------------------------------------------
* ref: the pad driver of the loop bench
.subckt drv_ref a y vdd vss
Nd1p m a vdd vdd pmos_lvt nfin=4
Nd1n m a vss vss nmos_lvt nfin=4
Nd2p y m vdd vdd pmos_lvt nfin=8
Nd2n y m vss vss nmos_lvt nfin=8
Cm m vss {cwire}
Cy y vss {cwire}
.ends drv_ref
* codes, sel and selb: 2-fin gates, as the divider's select NANDs
.subckt drv a y vdd vss
Ndp m a vdd vdd pmos_lvt nfin=2
Ndn m a vss vss nmos_lvt nfin=2
Nep y m vdd vdd pmos_lvt nfin=2
Nen y m vss vss nmos_lvt nfin=2
Cm m vss {cwire}
Cy y vss {cwire}
.ends drv

vdd vdd 0 {vdd}
vdr vddr 0 {vdd}
vss vss 0 0

* codes
vb0 b0i 0 {vdd*(band-2*floor(band/2))}
vb1 b1i 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2i 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3i 0 {vdd*floor(band/8)}
vt0 t0i 0 {vdd*(code-2*floor(code/2))}
vt1 t1i 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2i 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3i 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4i 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5i 0 {vdd*floor(code/32)}
xd0 b0i b0 vdd vss drv
xd1 b1i b1 vdd vss drv
xd2 b2i b2 vdd vss drv
xd3 b3i b3 vdd vss drv
xe0 t0i t0 vdd vss drv
xe1 t1i t1 vdd vss drv
xe2 t2i t2 vdd vss drv
xe3 t3i t3 vdd vss drv
xe4 t4i t4 vdd vss drv
xe5 t5i t5 vdd vss drv

* ref
* start edge at t0, injected edges at t1 + d1 and t2 + d2, and a last edge at t3 outside any window
vref refi 0 pwl(0 0 {t0-tedge/2} 0 {t0+tedge/2} {vdd} {t0+tref/2-tedge/2} {vdd} {t0+tref/2+tedge/2} 0
+ {t1+d1-tedge/2} 0 {t1+d1+tedge/2} {vdd} {t1+tref/2-tedge/2} {vdd} {t1+tref/2+tedge/2} 0
+ {t2+d2-tedge/2} 0 {t2+d2+tedge/2} {vdd} {t2+tref/2-tedge/2} {vdd} {t2+tref/2+tedge/2} 0
+ {t3-tedge/2} 0 {t3+tedge/2} {vdd})
xdr refi ref vdd vss drv_ref

* select window
* open from the start to just after the start edge (the reset's window), then around injections 1 and 2
vsel seli 0 pwl(0 {vdd} {t0+w0+tclose+tov} {vdd} {t0+w0+tclose+tov+tedge} 0
+ {t1+w1+topen} 0 {t1+w1+topen+tedge} {vdd} {t1+w1+tclose+tov} {vdd} {t1+w1+tclose+tov+tedge} 0
+ {t2+w2+topen} 0 {t2+w2+topen+tedge} {vdd} {t2+w2+tclose+tov} {vdd} {t2+w2+tclose+tov+tedge} 0)
vselb selbi 0 pwl(0 0 {t0+w0+tclose} 0 {t0+w0+tclose+tedge} {vdd}
+ {t1+w1+topen+tov} {vdd} {t1+w1+topen+tov+tedge} 0 {t1+w1+tclose} 0 {t1+w1+tclose+tedge} {vdd}
+ {t2+w2+topen+tov} {vdd} {t2+w2+topen+tov+tedge} 0 {t2+w2+tclose} 0 {t2+w2+tclose+tedge} {vdd})
xds seli sel vdd vss drv
xdb selbi selb vdd vss drv

* control voltage: the loop filter's node, held
vvc vctrl 0 {vc}

* ------------------------------------------------------------------------------
* ring, bias and the loop's loads on them
* ------------------------------------------------------------------------------
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss bias
xring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vddr vss vco_ring
* pump, detector and comparator bias diodes
Nlcp ibcp ibcp vss vss nmos_lvt nfin=2
Nldc ibdcc ibdcc vss vss nmos_lvt nfin=2
Nlcm ibcmp ibcmp vss vss nmos_lvt nfin=2
* divider input stages on fb and refc
Nlfp fbl fb vdd vdd pmos_lvt nfin=2
Nlfn fbl fb vss vss nmos_lvt nfin=2
Nlrp rcl refc vdd vdd pmos_lvt nfin=2
Nlrn rcl refc vss vss nmos_lvt nfin=2
Clf fbl vss {cwire}
Clr rcl vss {cwire}
* corrector input on ck_ring
Nlkp ckl ck_ring vdd vdd pmos_lvt nfin=3
Nlkn ckl ck_ring vss vss nmos_lvt nfin=3
Clk ckl vss {cwire}

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options method=trap
.save v(fb) v(refc) v(xring.mx) v(sel) v(selb) v(xring.s1) v(xring.s2)
.tran 0.5p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata inj.txt v(fb) v(refc) v(xring.mx) v(sel) v(selb) v(xring.s1) v(xring.s2)
.endc
.end
