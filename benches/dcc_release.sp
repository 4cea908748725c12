* ==============================================================================
* dcc_release.sp        DCC bench: vcont preset and released, per seed
* ==============================================================================
* corner.spice: the corner header, less its .option seed for the seed passes (mc_source re-reads the deck,
* and a seed there would reseed every pass alike); cells.spice: bias, dcc_cor, outbuf, dcc_det
* clock.inc, presets.inc, state.inc: the input clock, the presets and the start state, from benches/dcc.py
.include corner.spice
.param mc=0
.include cells.spice
* ramp 1: every supply and bias rises from 0 V over tramp, so a start from rest is consistent
.param ramp=0 tramp=2e-09
vdut vdut 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})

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
* vsrc: the clock at each point's input duty, rising 1 ps after each period, 5 ps edges (held low for the
* start-up run)
.include clock.inc
* a plain inverter, then a starved one with edges like the ring's (own supply)
vdrv vdrv 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vbn bn 0 pwl(0 {0.6*vdd*(1-ramp)} {tramp} {0.6*vdd})
vbp bp 0 pwl(0 {0.4*vdd*(1-ramp)} {tramp} {0.4*vdd})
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

* ------------------------------------------------------------------------------
* presets
* ------------------------------------------------------------------------------
* conductances of 1 S onto C1 and onto the dump node, off while vcont is measured
* The dump node's follower slews 2 pF at about 15 mV/ns: left alone it would carry one point's vcont into
* the next. swc ramps over 10 ps in the input's low phase: an ideal switch's step at a clock breakpoint cut
* ngspice's step to nothing at ss_105c.
.include presets.inc
Bpre vpre vcont I=v(swc)*(v(vpre)-v(vcont))
Bdmp vpre xdet.dmp I=v(swc)*(v(vpre)-v(xdet.dmp))
* the detector's bias gates, held at the mc = 0 state through a ramped start: ibdcc's 5000 fins of gate on
* 10 uA take 15 ns to charge from 0 V
Bibp vibp ibdcc I=v(swb)*(v(vibp)-v(ibdcc))
Bvbp vvbp xdet.vbp I=v(swb)*(v(vvbp)-v(xdet.vbp))
.include state.inc
* gmin stepping meets a singular matrix in the bias block and costs 2 s a seed; source stepping solves it
.options method=trap gminsteps=0

* ------------------------------------------------------------------------------
* runs
* ------------------------------------------------------------------------------
* job 0: the operating point (one 2 ps step) into op.raw; job 1: the start-up from 0 V (ramp 1) with the
* clock held, into op.raw, where there is no operating point; job 2: one pass a seed, from its operating
* point (uic 0) or from 0 V with every source at 0 V (uic 1, ramp 1)
* tstop in quotes: set keeps a bare number as a real, and $tstop would print it with six digits
.control
set wr_singlescale
set wr_vecnames
set job = 0
set tstop = "7.428571428571e-09"
set seeds = ( 1 2 3 4 5 6 7 8 9 10 )
set uic = 0
if $job = 0
  tran 1p 2p 0 2p
  set filetype=ascii
  write op.raw
end
* job 1 at a 2 ps step as well: at 10 ps the bias block's start-up stopped at ss, -40 C (timestep too small at
* its mirror's stack node p1_x0)
if $job = 1
  tran 1p 2e-08 0 2p uic
  set filetype=ascii
  write op.raw
end
if $job = 2
  foreach s $seeds
    remcirc
    setseed $s
    mc_source
    save v(ck_out) v(vcont) i(vdut) v(xdet.vbp) v(xdet.dmp)
    if $uic = 1
      tran 1p $tstop 0 2p uic
    else
      tran 1p $tstop 0 2p
    end
    wrdata seed{$s}.txt v(ck_out) v(vcont) i(vdut) v(xdet.vbp) v(xdet.dmp)
    destroy all
  end
end
.endc
.end
