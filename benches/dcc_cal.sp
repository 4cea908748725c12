* ==============================================================================
* dcc_cal.sp            DCC bench: open-loop duty against vcont
* ==============================================================================
* corner.spice: the corner header; cells.spice: dcc_cor, outbuf
* clock.inc: the input clock at 40 %; vcont.inc: vcont's steps; both from benches/dcc.py
.include corner.spice
.include cells.spice
.param tstop=2.228571428571e-08
vdut vdut 0 {vdd}

* ------------------------------------------------------------------------------
* input clock and bench driver
* ------------------------------------------------------------------------------
* vsrc: rising 1 ps after each period, 5 ps edges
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
* vvc: vcont held at each point for its dwell, 5 ps ramps
.include vcont.inc

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
Xcor ck_ring vcont ck3 vdut 0 dcc_cor
Xbuf ck3 ck_out vdut 0 outbuf
* ck_out: the ADC's sampling switches, 30 fF
Cl ck_out 0 3e-14
* the detector's input stage, on ck_out
Nlkp ckl ck_out vdut vdut pmos_lvt nfin=8
Nlkn ckl ck_out 0 0 nmos_lvt nfin=6
Clk ckl 0 {cwire}

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* 2 ps step: duties within 0.01 % of a 1 ps run; 3 ps moved them 0.07 %
.options method=trap
.save v(ck_out)
.tran 1p {tstop} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata cal.txt v(ck_out)
.endc
.end
