* ==============================================================================
* paths.sp              fixed-seed mismatch of the ref and fb paths
* ==============================================================================
* corner.spice: the corner header; cells.spice: vco_ring and divider
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.include cells.spice
.param mc=1
.options method=trap

* ------------------------------------------------------------------------------
* operating point and timing
* ------------------------------------------------------------------------------
* ring at band 8 and vmid, N = 14; ibias: the bias block's output at trim 32 (the bench sets it a corner)
.param band=8 vc={0.45*vdd} ibias=71u
* supply ramped from 0 V over tramp; a ref pulse in reset from tpre to tpre + 0.3 ns, so that fb is low once
* with the supply up and the en latch takes the held state S1 (in the loop ref toggles through reset); reset
* released at trst, 0.3 ns after that pulse falls; start edge at tstart; a second ref edge at tref2, mid count
.param tramp=0.2n tpre=0.25n trst=0.85n tstart=1.4n tref2=2.4n tedge=15p
* tstop only bounds a run that fails: the run stops once fbg has risen
.param tstop=8n tmax=2p

* ------------------------------------------------------------------------------
* bench drivers
* ------------------------------------------------------------------------------
* rstb: two inverters from an ideal source
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=2 delvtrand=0
Cm m vss {cwire}
Cout out vss {cwire}
.ends bdrv
* ref: the pad driver of the loop bench
.subckt drv_ref a y vdd vss
Nd1p m a vdd vdd pmos_lvt nfin=4 delvtrand=0
Nd1n m a vss vss nmos_lvt nfin=4 delvtrand=0
Nd2p y m vdd vdd pmos_lvt nfin=8 delvtrand=0
Nd2n y m vss vss nmos_lvt nfin=8 delvtrand=0
Cm m vss {cwire}
Cy y vss {cwire}
.ends drv_ref
* a gate load of p and n fins, output on a wire
.subckt gload a vdd vss p=1 n=1
Nlp y a vdd vdd pmos_lvt nfin={p} delvtrand=0
Nln y a vss vss nmos_lvt nfin={n} delvtrand=0
Cy y vss {cwire}
.ends gload

* ramped from 0 V, so that the uic start is every node at 0 V with the supply: from the supply already up,
* seed 2's fbg rose at 0.12 ns at tt_025c on the divider of commit 8d6678b, before the reset had reached it;
* with the ramp alone, at ff devices, 105 C, 0.665 V its en latch kept its power-up state (fb had been low
* only during the ramp) and fbg rose 60 ps after the start edge: hence the ref pulse in reset
Vddr vddr 0 pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* paths: ring and divider in the MDLL start, N = 14
* ------------------------------------------------------------------------------
* Held in reset the window is open and the ring follows refc; the start edge is injected (refc -> mx with
* sel = 1, selb = 0, as every injected edge), clears M and closes the window; the ring then runs on fb
* (fb -> mx with sel = 0, selb = 1), and fbg passes fb's 14th rise with the window open again (as in lock).
* ref rises again at tref2 (M = 0 there, as in lock; sel = 0).
Iib vddr ibias {ibias}
Vvcr vcr 0 {vc}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
* N = 14: n4..n0 = 01110
Vn0 n0 0 0
Vn1 n1 0 {vdd}
Vn2 n2 0 {vdd}
Vn3 n3 0 {vdd}
Vn4 n4 0 0
Vinj inj_en 0 {vdd}
Vrst rsts 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
Xdrst rsts rstb vddr 0 bdrv
Vref refs 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tpre+0.3n} {vdd} {tpre+0.3n+tedge} 0
+ {tstart} 0 {tstart+tedge} {vdd} {tstart+0.3n} {vdd} {tstart+0.3n+tedge} 0
+ {tref2} 0 {tref2+tedge} {vdd} {tref2+0.3n} {vdd} {tref2+0.3n+tedge} 0)
Xdref refs ref vddr 0 drv_ref
Xring ref sel selb vcr ibias b0 b1 b2 b3 fb refc ck_ring vddr 0 vco_ring
Xdiv fb refc n0 n1 n2 n3 n4 rstb inj_en sel selb fbg refg vddr 0 divider
* loads: refg and fbg each see the PFD's 16 fins of clock gate and the phase window's 2+2-fin input inverter;
* ck_ring the corrector's 3-fin input
Xlrg refg vddr 0 gload p=10 n=10
Xlfg fbg vddr 0 gload p=10 n=10
Xlck ck_ring vddr 0 gload p=3 n=3

* ------------------------------------------------------------------------------
* run: stops once fbg has risen after the start edge; the edges go to paths.dat
* ------------------------------------------------------------------------------
.csparam tarm={tstart}
.save v(refc) v(refg) v(fb) v(fbg) v(xring.mx)
.tran {tmax} {tstop} uic
.control
stop when time > $&tarm when v(fbg) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata paths.dat v(refc) v(refg) v(fb) v(fbg) v(xring.mx)
* in batch mode ngspice would run the .tran again after this block
quit
.endc
.end
