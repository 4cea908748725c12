* ==============================================================================
* dcc_loop.sp           DCC bench: closed loop, 40 % then 60 % input
* ==============================================================================
* corner.spice: the corner header; cells.spice: bias, dcc_cor, outbuf, dcc_det
* clock.inc: the input clock, 40 % then 60 %, from benches/dcc.py
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.param mc=1
.include cells.spice
* vc40: the seed's rest point at 40 % input
.param vc40=0.38 tstop=1e-07
* ramp 0: the bias block, shared with the release deck, starts here from its operating point
.param ramp=0 tramp=2e-09
vdut vdut 0 {vdd}

* ------------------------------------------------------------------------------
* bias block
* ------------------------------------------------------------------------------
* bias block at trim code 32, own supply; static code levels need no driver
vddb vddb 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vddb 0 bias
* its other outputs into diodes as the ring, pump and comparators take them
Nlib ibias ibias 0 0 nmos_lvt nfin=4
Nlcp ibcp ibcp 0 0 nmos_lvt nfin=2
Nlcm ibcmp ibcmp 0 0 nmos_lvt nfin=4

* ------------------------------------------------------------------------------
* input clock and bench driver
* ------------------------------------------------------------------------------
.include clock.inc
* a plain inverter, then a starved one with edges like the ring's (own supply)
vdrv vdrv 0 {vdd}
vbn bn 0 {0.6*vdd}
vbp bp 0 {0.4*vdd}
Ndp1 d1 src vdrv vdrv pmos_lvt nfin=2
Ndn1 d1 src 0 0 nmos_lvt nfin=2
Ndp2s dt bp vdrv vdrv pmos_lvt nfin=2
Ndp2 ck_ring d1 dt vdrv pmos_lvt nfin=2
Ndn2 ck_ring d1 db 0 nmos_lvt nfin=2
Ndn2s db bn 0 0 nmos_lvt nfin=2
Cd1 d1 0 {cwire}
Cd2 ck_ring 0 {cwire}

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
Xcor ck_ring vcont ck3 vdut 0 dcc_cor
Xbuf ck3 ck_out vdut 0 outbuf
Xdet ck_out ibdcc vcont vdut 0 dcc_det
* ck_out: the ADC's sampling switches, 30 fF
Cl ck_out 0 3e-14
.ic v(vcont)={vc40} v(xdet.dmp)={vc40}

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options method=trap gminsteps=0
.save v(ck_out) v(vcont) v(xdet.dmp)
.tran 1p {tstop} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ck_out) v(vcont) v(xdet.dmp)
.endc
.end
