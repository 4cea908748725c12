* ==============================================================================
* ring.sp               Ring bench: one walk through codes and control
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: vco_ring, bias and fcnt
* ring_stim.inc: the walk's band, trim and vctrl sources (vb0-vb3, vt0-vt5, vvc), PWL levels a segment each;
* a band or trim bit's level is its complement, for the inverting driver
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* tmax: every time point falls on it, so it sets the accuracy (bands 2p, trim 1p)
.param tstop=4n tmax=2p
* uic = 1: start from zero, the bias starting up too, where the held ring's operating point fails
.param uic=0
* Every net to ground through rshunt: with the ring held, the band capacitors of its low nodes float behind
* off switches, and the operating point failed at ss -40 C without it (0.7 pA at most, 1e-7 of a stage's
* current). At 100 Gohm the ss -40 C walks took six times the Newton iterations.
.param rshunt=1e12
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam uic={uic}

* ------------------------------------------------------------------------------
* bench drivers and sources
* ------------------------------------------------------------------------------
* one transistor inverter behind the ideal source
.subckt bench_drv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends bench_drv

* supplies: ring and bias each on their own source for their power
vdd vdd 0 {vdd}
vdr vddr 0 {vdd}
vdb vddb 0 {vdd}
vss vss 0 0

* codes and control
.include ring_stim.inc

* ref and sel high, selb released at 100 ps: the ring runs free
vref refi 0 {vdd}
vsel seli 0 {vdd}
vselb selbi 0 pwl(0 {vdd} 100p {vdd} 120p 0)
xd0 b0i b0 vdd vss bench_drv
xd1 b1i b1 vdd vss bench_drv
xd2 b2i b2 vdd vss bench_drv
xd3 b3i b3 vdd vss bench_drv
xe0 t0i t0 vdd vss bench_drv
xe1 t1i t1 vdd vss bench_drv
xe2 t2i t2 vdd vss bench_drv
xe3 t3i t3 vdd vss bench_drv
xe4 t4i t4 vdd vss bench_drv
xe5 t5i t5 vdd vss bench_drv
xdr refi ref vdd vss bench_drv
xds seli sel vdd vss bench_drv
xdb selbi selb vdd vss bench_drv

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vddb vss bias
xring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vddr vss vco_ring

* pump, detector and comparator bias diodes
Nlcp ibcp ibcp vss vss nmos_lvt nfin=2
Nldc ibdcc ibdcc vss vss nmos_lvt nfin=2
Nlcm ibcmp ibcmp vss vss nmos_lvt nfin=2

* divider input stages on fb and refc, fcnt's on fb
* a 3-fin inverter and a 2-fin pmos gate each, the gate's drain held low by an always-on 1-fin device
Nlfp fbl fb vdd vdd pmos_lvt nfin=3
Nlfn fbl fb vss vss nmos_lvt nfin=3
Nlfg fbk fb vdd vdd pmos_lvt nfin=2
Nlfh fbk vdd vss vss nmos_lvt nfin=1
Nlrp rcl refc vdd vdd pmos_lvt nfin=3
Nlrn rcl refc vss vss nmos_lvt nfin=3
Nlrg rck refc vdd vdd pmos_lvt nfin=2
Nlrh rck vdd vss vss nmos_lvt nfin=1
Clf fbl vss {cwire}
Clr rcl vss {cwire}
Clfk fbk vss {cwire}
Clrk rck vss {cwire}
xfcl fb fbn_cnt vdd vss fcnt_in

* corrector input on ck_ring
Nlkp ckl ck_ring vdd vdd pmos_lvt nfin=3
Nlkn ckl ck_ring vss vss nmos_lvt nfin=3
Clk ckl vss {cwire}

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options method=trap rshunt={rshunt}
.control
set wr_singlescale
set wr_vecnames
save v(fb) i(vdr) i(vdb)
if uic > 0
  tran 0.5p $&tstop 0 $&tmax uic
else
  tran 0.5p $&tstop 0 $&tmax
end
wrdata ring.txt v(fb) i(vdr) i(vdb)
.endc
.end
