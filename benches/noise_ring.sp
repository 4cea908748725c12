* ==============================================================================
* noise_ring.sp         free-running ring with charge kicks, for its ISF
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: vco_ring and bias
* kick_s2.txt, kick_s4.txt, kick_mx.txt: "time amps" rows, a triangle of 2 ps base each kick
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* operating point and run
* ------------------------------------------------------------------------------
.param band=8 code=32 vc=0.315
* kick = 0: the reference run, same deck and files with the kicks off
.param kick=1
.param tstop=4n tmax=1p rshunt=1e12 uic=0
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam uic={uic}

* ------------------------------------------------------------------------------
* bench drivers
* ------------------------------------------------------------------------------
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
vdb vddb 0 {vdd}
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

* ref and sel low, selb released at 100 ps: the ring runs free
vref refi 0 0
vsel seli 0 0
vselb selbi 0 pwl(0 0 100p 0 120p {vdd})
xdr refi ref vdd vss drv
xds seli sel vdd vss drv
xdb selbi selb vdd vss drv

vvc vctrl 0 {vc}

* ------------------------------------------------------------------------------
* ring, bias and the ring bench's loads
* ------------------------------------------------------------------------------
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vddb vss bias
xring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vddr vss vco_ring
* pump, detector and comparator bias diodes
Nlcp ibcp ibcp vss vss nmos_lvt nfin=2
Nldc ibdcc ibdcc vss vss nmos_lvt nfin=2
Nlcm ibcmp ibcmp vss vss nmos_lvt nfin=2
* divider input stages on fb and refc, fcnt's on fb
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
* charge kicks
* ------------------------------------------------------------------------------
* Each file's volts are amps: a 1-ohm transconductance pushes them into the node. The rows fall on the
* 1 ps grid that the fixed step keeps, so trap integrates every triangle exactly.
aks2 %v([ks2]) kicks2
aks4 %v([ks4]) kicks4
akmx %v([kmx]) kickmx
.model kicks2 filesource (file="kick_s2.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kicks4 filesource (file="kick_s4.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kickmx filesource (file="kick_mx.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
Gks2 0 xring.s2 ks2 0 {kick}
Gks4 0 xring.s4 ks4 0 {kick}
Gkmx 0 xring.mx kmx 0 {kick}
Rks2 ks2 0 1meg
Rks4 ks4 0 1meg
Rkmx kmx 0 1meg

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options method=trap rshunt={rshunt}
.save v(xring.s1) v(xring.s2) v(xring.s4) v(xring.mx) v(fb) v(xring.vtn) v(xring.vpb) i(vdr)
.control
set wr_singlescale
set wr_vecnames
if uic > 0
  tran 0.5p $&tstop 0 $&tmax uic
else
  tran 0.5p $&tstop 0 $&tmax
end
wrdata ring.txt v(xring.s1) v(xring.s2) v(xring.s4) v(xring.mx) v(fb) v(xring.vtn) v(xring.vpb) i(vdr)
.endc
.end
