* ==============================================================================
* noise_tune.sp         tuning stage and bias noise on the starving gates
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: vco_ring and bias
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* operating point and run
* ------------------------------------------------------------------------------
.param band=8 code=32 vc=0.315
.param rshunt=1e12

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

* ref, sel and selb low: the ring is held, as the ring bench holds it for its operating point
vref refi 0 0
vsel seli 0 0
vselb selbi 0 0
xdr refi ref vdd vss drv
xds seli sel vdd vss drv
xdb selbi selb vdd vss drv

* vctrl carries the input of .noise, which refers the tuning stage's and the bias's noise to it
vvc vctrl 0 dc {vc} ac 1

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
* run
* ------------------------------------------------------------------------------
* Every device's part of the noise on vtn (the nmos starvers' gate) and on vpb (the pmos starvers' gate,
* from the replica), flicker (1overf) apart from the rest; inoise refers each total to vctrl.
.options rshunt={rshunt}
.control
set wr_singlescale
set wr_vecnames
noise v(xring.vtn) vvc dec 5 1e4 1e10 1
setplot previous
wrdata tune_vtn.txt all
setplot const
noise v(xring.vpb) vvc dec 5 1e4 1e10 1
setplot previous
wrdata tune_vpb.txt all
.endc
.end
