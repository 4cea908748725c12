* ==============================================================================
* ring_leak.sp          Ring bench: leakage into vctrl, ring held
* ==============================================================================
* vctrl: the gates of the tuning starvers and their replica
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: vco_ring, bias and fcnt
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* vctrl swept from vmid to VH in one step
.param vmid=0.315 vh=0.42 dvw=0.105
* ring held at band 0, trim 32
.param band=0 code=32
* Every net to ground through rshunt, subtracted from the current read: the held ring's band capacitors
* float behind off switches, and the operating point can fail without it. The ring bench tries 100 and
* 10 Gohm where 1 Tohm fails.
.param rshunt=1e12
.csparam vmid={vmid}
.csparam vh={vh}
.csparam dvw={dvw}

* ------------------------------------------------------------------------------
* bench drivers and sources
* ------------------------------------------------------------------------------
* one transistor inverter behind the ideal source
.subckt bench_drv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends bench_drv

* supplies: ring and bias each on their own source
vdd vdd 0 {vdd}
vdr vddr 0 {vdd}
vdb vddb 0 {vdd}
vss vss 0 0

* codes, complemented for the inverting drivers, and control
vb0 b0i 0 {vdd*(1-(band-2*floor(band/2)))}
vb1 b1i 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
vb2 b2i 0 {vdd*(1-(floor(band/4)-2*floor(band/8)))}
vb3 b3i 0 {vdd*(1-floor(band/8))}
vt0 t0i 0 {vdd*(1-(code-2*floor(code/2)))}
vt1 t1i 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vt2 t2i 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vt3 t3i 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vt4 t4i 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vt5 t5i 0 {vdd*(1-floor(code/32))}
vvc vctrl 0 {vmid}

* ref and sel high, selb low: the ring held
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
save i(vvc)
dc vvc $&vmid $&vh $&dvw
wrdata leak.txt i(vvc)
.endc
.end
