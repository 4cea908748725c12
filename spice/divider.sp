* ==============================================================================
* divider.sp            TSPC divide-by-N with select window and PFD gates
* ==============================================================================
* Counter: 9 TSPC flops in a twisted ring. d0 = NOR(qa, qb), with qa and qb two taps among q7, q8, q9, so
* N = a + b: 14 = 7+7, 15 = 7+8, 16 = 7+9, 17 = 8+9, 18 = 9+9. Tap enables: sa (q7) = NOT(n4 AND (n1 OR n0)),
* sb (q8) = n0, sc (q9) = n4. Only 14..18 are valid codes, so n2 and n3 see a gate load alone.
* Flop outputs alternate in sense (a TSPC flop inverts): o(odd) = NOT q, o(even) = q.
*
* State S0 (all taps empty, q1 = 0) is the last cycle of a count. Its closing fb rising edge is the N-th
* edge: it restarts the count and is passed to fbg and injected by the ring. en = S0 decoded and latched
* while fb is low, so fbg = fb AND en carries exactly fb's N-th high phase. The window
* x = inj_en AND (M OR en AND NOT q1) opens with en and closes when q1 rises at the N-th edge.
* sel = NAND(xb, selb) and selb = NAND(x, sel): the rising output leads, so both are high at each change,
* as the hazard-free mux needs.

.subckt divider fb ref n0 n1 n2 n3 n4 rstb inj_en sel selb fbg refg vdd vss

* Input stages, identical for fb and ref: the ring sees 8 fins on fb and on refc
Nfi_p  fbn   fb   vdd  vdd  pmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ fb input inverter: fan-out 3 into the gate and the clock inverter
Nfi_n  fbn   fb   vss  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ fb input inverter
Nri_p  refn  ref  vdd  vdd  pmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ ref input inverter, copy of fb's
Nri_n  refn  ref  vss  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ ref input inverter, copy of fb's
Cfbn   fbn   vss  {cwire}
Crefn  refn  vss  {cwire}

* Gates to the PFD: fbg = NOR(fbn, enb); refg = NOR(refn, 0) with the same devices in the same order
Ngf_pe  gfm   enb   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ enable at the rail side, off the edge's path
Ngf_pa  fbg   fbn   gfm  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ series pull-up: 4 fins for a sharp fbg edge into the PFD
Ngf_na  fbg   fbn   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ pull-down of fbg
Ngf_ne  fbg   enb   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ holds fbg low outside the N-th edge
Ngr_pe  grm   vss   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ replica enable, tied on
Ngr_pa  refg  refn  grm  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ replica of gf_pa
Ngr_na  refg  refn  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ replica of gf_na
Ngr_ne  refg  vss   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ replica of gf_ne, tied off
Cgfm   gfm   vss  {cwire}
Cgrm   grm   vss  {cwire}
Cfbg   fbg   vss  {cwire}
Crefg  refg  vss  {cwire}

* Clock of the count: clk = fb polarity, drives 9 flops
Nck_p  clk  fbn  vdd  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ 8 fins: clk's rise starts the window's close at the N-th edge (44 fins of clock gates)
Nck_n  clk  fbn  vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 4 fins: clk's fall is not timed (half a period to precharge); a lighter load on fbn, whose fall starts the close

* Replica on the ref side: refn sees the same inverter as fbn
Nrk_p  rclk  refn  vdd  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ copy of ck_p: equal load on refn
Nrk_n  rclk  refn  vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ copy of ck_n

* no dummy load has drain, source and bulk tied: such devices left internal nodes with no conductance and
* stopped loop decks on "timestep too small". This one is an inverter with a loaded output
Ndk_n  ydk  rclk  vss  vss  nmos_lvt  nfin=23  delvtrand={mc*agauss(0,vt_sigma/sqrt(23),1)}  $ dummy: rclk carries the flops' clock-gate load (46 fins, with ydk's drains)
Ndk_p  ydk  rclk  vdd  vdd  pmos_lvt  nfin=23  delvtrand={mc*agauss(0,vt_sigma/sqrt(23),1)}  $ so refn sees the clock inverter as fbn does
Cydk   ydk   vss  {cwire}
Cclk   clk   vss  {cwire}
Crclk  rclk  vss  {cwire}

* Input loads kept equal: the en latch clocks on fb/fbn, M's AOI on refn; each has a dummy gate opposite.
* A dummy's drain is its own node, held at the other rail by an always-on 1-fin device, so the dummy has
* drain-source voltage when it conducts (a small static current then, inside div_power_mw); fb and ref see
* the same gates as before.
Ndr_p  ydr  ref  vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ dummy: ref sees en_p2's 2-fin gate as fb does
Ndr_k  ydr  vdd  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ always on: holds ydr low while the dummy is off
Cydr  ydr  vss  {cwire}
Ndr_n  ydn  refn  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ dummy: refn sees en_n1's 1-fin gate as fbn does
Ndr_m  ydn  vss   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ always on: holds ydn high while the dummy is off
Cydn  ydn  vss  {cwire}
Ndf_n  ydf  fbn  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ dummy: fbn sees mb_n3's 1-fin gate as refn does
Ndf_p  ydf  fbn  vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ dummy: fbn sees mb_p3's 2-fin gate as refn does (an inverter)
Cydf  ydf  vss  {cwire}

* rst = NOT rstb (sets M)
Nrs_p  rst  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ rst: static, slow is fine
Nrs_n  rst  rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static, slow is fine
Crst  rst  vss  {cwire}

* Flop 1 (TSPC, o1 = NOT D sampled at clk rise); in hold: o1 = 0
Nf1_p1  a1   d0   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf1_p2  x1   clk  a1   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf1_n1  x1   d0   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf1_p3  y1   clk  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf1_pr  y1   hb   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hb = 0): y = 1
Nf1_n2  y1   x1   e1   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 evaluate, 2 fins: y1 falls before o1 has glitched far at clk rise
Nf1_n3  e1   clk  r1   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 clock, 2 fins
Nf1_nr  r1   hb   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ hold: cuts the pull-down of y; 2 fins, in the same stack
Nf1_p4  o1   y1   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ stage 3 pull-up: o1 drives the window gates (about 20 fins)
Nf1_n4  o1   clk  h1   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ stage 3 clock next to o1: y1 is high before clk rises, h1 already low
Nf1_n5  h1   y1   vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 4 fins: o1's fall at the N-th edge closes the window
Cx1  x1   vss  {cwire}
Cy1  y1   vss  {cwire}
Co1  o1   vss  {cwire}
Ca1  a1   vss  {cwire}
Ce1  e1   vss  {cwire}
Cr1  r1   vss  {cwire}
Ch1  h1   vss  {cwire}

* Flop 2 (TSPC, o2 = NOT D sampled at clk rise); in hold: o2 = 0
Nf2_p0  w2   hd   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hd = 1): cuts stage 1 of flop 2
Nf2_p1  a2   o1   w2   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf2_nx  x2   hd   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: x2 = 0, so q2 stays 0 after release
Nf2_p2  x2   clk  a2   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf2_n1  x2   o1   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf2_p3  y2   clk  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf2_pr  y2   hb   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hb = 0): y = 1
Nf2_n2  y2   x2   e2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 evaluate
Nf2_n3  e2   clk  r2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 clock
Nf2_nr  r2   hb   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: cuts the pull-down of y
Nf2_p4  o2   y2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-up
Nf2_n4  o2   y2   h2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-down
Nf2_n5  h2   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 clock
Cx2  x2   vss  {cwire}
Cy2  y2   vss  {cwire}
Co2  o2   vss  {cwire}
Ca2  a2   vss  {cwire}
Ce2  e2   vss  {cwire}
Cw2  w2   vss  {cwire}
Cr2  r2   vss  {cwire}
Ch2  h2   vss  {cwire}

* Flop 3 (TSPC, o3 = NOT D sampled at clk rise); in hold: o3 = 1
Nf3_p1  a3   o2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf3_p2  x3   clk  a3   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf3_n1  x3   o2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf3_pr  r3   hd   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hd = 1): cuts the precharge
Nf3_p3  y3   clk  r3   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf3_n2  y3   x3   e3   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 evaluate
Nf3_n3  e3   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 clock
Nf3_nr  y3   hd   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: y = 0, so o = 1 statically
Nf3_p4  o3   y3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-up
Nf3_n4  o3   y3   h3   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-down
Nf3_n5  h3   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 clock
Cx3  x3   vss  {cwire}
Cy3  y3   vss  {cwire}
Co3  o3   vss  {cwire}
Ca3  a3   vss  {cwire}
Ce3  e3   vss  {cwire}
Cr3  r3   vss  {cwire}
Ch3  h3   vss  {cwire}

* Flop 4 (TSPC, o4 = NOT D sampled at clk rise); in hold: o4 = 0
Nf4_p1  a4   o3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf4_p2  x4   clk  a4   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf4_n1  x4   o3   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf4_p3  y4   clk  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf4_pr  y4   hb   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hb = 0): y = 1
Nf4_n2  y4   x4   e4   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 evaluate
Nf4_n3  e4   clk  r4   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 clock
Nf4_nr  r4   hb   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: cuts the pull-down of y
Nf4_p4  o4   y4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-up
Nf4_n4  o4   y4   h4   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-down
Nf4_n5  h4   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 clock
Cx4  x4   vss  {cwire}
Cy4  y4   vss  {cwire}
Co4  o4   vss  {cwire}
Ca4  a4   vss  {cwire}
Ce4  e4   vss  {cwire}
Cr4  r4   vss  {cwire}
Ch4  h4   vss  {cwire}

* Flop 5 (TSPC, o5 = NOT D sampled at clk rise); in hold: o5 = 1
Nf5_p1  a5   o4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf5_p2  x5   clk  a5   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf5_n1  x5   o4   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf5_pr  r5   hd   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hd = 1): cuts the precharge
Nf5_p3  y5   clk  r5   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf5_n2  y5   x5   e5   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 evaluate
Nf5_n3  e5   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 clock
Nf5_nr  y5   hd   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: y = 0, so o = 1 statically
Nf5_p4  o5   y5   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-up
Nf5_n4  o5   y5   h5   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-down
Nf5_n5  h5   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 clock
Cx5  x5   vss  {cwire}
Cy5  y5   vss  {cwire}
Co5  o5   vss  {cwire}
Ca5  a5   vss  {cwire}
Ce5  e5   vss  {cwire}
Cr5  r5   vss  {cwire}
Ch5  h5   vss  {cwire}

* Flop 6 (TSPC, o6 = NOT D sampled at clk rise); in hold: o6 = 0
Nf6_p1  a6   o5   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf6_p2  x6   clk  a6   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf6_n1  x6   o5   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf6_p3  y6   clk  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf6_pr  y6   hb   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hb = 0): y = 1
Nf6_n2  y6   x6   e6   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 evaluate
Nf6_n3  e6   clk  r6   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 clock
Nf6_nr  r6   hb   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: cuts the pull-down of y
Nf6_p4  o6   y6   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-up
Nf6_n4  o6   y6   h6   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 pull-down
Nf6_n5  h6   clk  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 3 clock
Cx6  x6   vss  {cwire}
Cy6  y6   vss  {cwire}
Co6  o6   vss  {cwire}
Ca6  a6   vss  {cwire}
Ce6  e6   vss  {cwire}
Cr6  r6   vss  {cwire}
Ch6  h6   vss  {cwire}

* Flop 7 (TSPC, o7 = NOT D sampled at clk rise); in hold: o7 = 1
Nf7_p1  a7   o6   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf7_p2  x7   clk  a7   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf7_n1  x7   o6   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf7_pr  r7   hd   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hd = 1): cuts the precharge
Nf7_p3  y7   clk  r7   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf7_n2  y7   x7   e7   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 evaluate, 2 fins: q7 ends the count at N = 14 (6.5 GHz, ss_105c, 0.30 fF)
Nf7_n3  e7   clk  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 clock, 2 fins
Nf7_nr  y7   hd   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: y = 0, so o = 1 statically
Nf7_p4  o7   y7   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 pull-up, 2 fins: o7 drives the tap inverter and flop 8
Nf7_n4  o7   y7   h7   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 pull-down, 2 fins
Nf7_n5  h7   clk  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 clock, 2 fins
Cx7  x7   vss  {cwire}
Cy7  y7   vss  {cwire}
Co7  o7   vss  {cwire}
Ca7  a7   vss  {cwire}
Ce7  e7   vss  {cwire}
Cr7  r7   vss  {cwire}
Ch7  h7   vss  {cwire}

* Flop 8 (TSPC, o8 = NOT D sampled at clk rise); in hold: o8 = 0
Nf8_p1  a8   o7   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf8_p2  x8   clk  a8   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf8_n1  x8   o7   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf8_p3  y8   clk  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf8_pr  y8   hb   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hb = 0): y = 1
Nf8_n2  y8   x8   e8   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 evaluate, 2 fins: o8 ends the count at N = 15
Nf8_n3  e8   clk  r8   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 clock, 2 fins
Nf8_nr  r8   hb   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: cuts the pull-down of y
Nf8_p4  o8   y8   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 pull-up, 2 fins: o8 drives the AOI directly and flop 9
Nf8_n4  o8   y8   h8   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 pull-down, 2 fins
Nf8_n5  h8   clk  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 clock, 2 fins
Cx8  x8   vss  {cwire}
Cy8  y8   vss  {cwire}
Co8  o8   vss  {cwire}
Ca8  a8   vss  {cwire}
Ce8  e8   vss  {cwire}
Cr8  r8   vss  {cwire}
Ch8  h8   vss  {cwire}

* Flop 9 (TSPC, o9 = NOT D sampled at clk rise); in hold: o9 = 1
Nf9_p1  a9   o8   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1: x = NOT D while clk low
Nf9_p2  x9   clk  a9   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 clock
Nf9_n1  x9   o8   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 1 pull-down
Nf9_pr  r9   hd   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold (hd = 1): cuts the precharge
Nf9_p3  y9   clk  r9   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ stage 2 precharge while clk low
Nf9_n2  y9   x9   e9   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 evaluate, 2 fins: q9 ends the count at N = 16..18
Nf9_n3  e9   clk  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 2 clock, 2 fins
Nf9_nr  y9   hd   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ hold: y = 0, so o = 1 statically
Nf9_p4  o9   y9   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 pull-up, 2 fins: o9 drives the tap inverter
Nf9_n4  o9   y9   h9   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 pull-down, 2 fins
Nf9_n5  h9   clk  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ stage 3 clock, 2 fins
Cx9  x9   vss  {cwire}
Cy9  y9   vss  {cwire}
Co9  o9   vss  {cwire}
Ca9  a9   vss  {cwire}
Ce9  e9   vss  {cwire}
Cr9  r9   vss  {cwire}
Ch9  h9   vss  {cwire}

* n2 and n3 are not needed to tell 14..18 apart: a 1-fin gate on each keeps the code inputs alike
Nu2   ydu2  n2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ gate load only, as on n0, n1, n4
Nu2p  ydu2  vdd  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ off: gives ydu2 a defined level when n2 = 0
Cydu2  ydu2  vss  {cwire}
Nu3   ydu3  n3   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ gate load only
Nu3p  ydu3  vdd  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ off: gives ydu3 a defined level when n3 = 0
Cydu3  ydu3  vss  {cwire}

* Taps: q7 = NOT o7, q8 = o8, q9 = NOT o9
Nt7_p  q7   o7   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ tap inverter, 2 fins: q7's fall starts d0's rise at N = 14
Nt7_n  q7   o7   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ tap inverter, 2 fins
Nt9_p  q9   o9   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ tap inverter, 2 fins: q9's fall starts d0's rise at N = 16..18
Nt9_n  q9   o9   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ tap inverter, 2 fins
Cq7  q7   vss  {cwire}
Cq9  q9   vss  {cwire}

* d0 = NOT(sa.q7 + sb.q8 + sc.q9): AOI222, one gate between the taps and flop 1
Nao_n1  d0   sal  k1   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ branch q7
Nao_n2  k1   q7   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ branch q7
Nao_n3  d0   sbl  k2   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ branch q8
Nao_n4  k2   o8   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ branch q8
Nao_n5  d0   scl  k3   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ branch q9
Nao_n6  k3   q9   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ branch q9
Nao_p1  k4   sal  vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ pull-up, 3 pairs in series, 4 fins: d0 rises inside T/2 of the last tap's edge
Nao_p2  k4   q7   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 4 fins: q7 at the rail side is the slowest case (N = 14, charges k4, k5 and d0)
Nao_p3  k5   sbl  k4   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ as ao_p1
Nao_p4  k5   o8   k4   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ as ao_p1
Nao_p5  d0   scl  k5   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ as ao_p1
Nao_p6  d0   q9   k5   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ as ao_p1: q9, the last tap for N = 16..18, next to d0
Cd0  d0   vss  {cwire}
Ck1  k1   vss  {cwire}
Ck2  k2   vss  {cwire}
Ck3  k3   vss  {cwire}
Ck4  k4   vss  {cwire}
Ck5  k5   vss  {cwire}

* Code: sa = NOT(n4.(n1 + n0)); sa, n0, n4 sampled in state S3 (ld = NOT o3 . NOT o4)
Noa_p1  sa   n4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ OAI21, static, off the timing path
Noa_p2  k6   n1   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static decode, 1 fin
Noa_p3  sa   n0   k6   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static decode, 1 fin
Noa_n1  sa   n4   k7   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static decode, 1 fin
Noa_n2  k7   n1   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static decode, 1 fin
Noa_n3  k7   n0   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static decode, 1 fin
Nld_p1  k8   o3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ ld = NOR(o3, o4): state S3
Nld_p2  ld   o4   k8   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ one fb cycle wide pulse, 1 fin
Nld_n1  ld   o3   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin
Nld_n2  ld   o4   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin
Nlb_p   ldb  ld   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ ldb, 1 fin
Nlb_n   ldb  ld   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ ldb, 1 fin
Nta_n   sal  ld   sa   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ transmission gate: sal held on the AOI gates for one count
Nta_p   sal  ldb  sa   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ p side of the gate: passes a full 1
Ntb_n   sbl  ld   n0   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ sbl = n0 sampled
Ntb_p   sbl  ldb  n0   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ p side of the gate
Ntc_n   scl  ld   n4   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ scl = n4 sampled
Ntc_p   scl  ldb  n4   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ p side of the gate
Csa   sa   vss  {cwire}
Ck6   k6   vss  {cwire}
Ck7   k7   vss  {cwire}
Ck8   k8   vss  {cwire}
Cld   ld   vss  {cwire}
Cldb  ldb  vss  {cwire}
Csal  sal  vss  {cwire}
Csbl  sbl  vss  {cwire}
Cscl  scl  vss  {cwire}

* en: S0 = o1.d0, latched while fb is low (clocked on fb and fbn: one stage after fb falls) (clocked inverter of dl = NAND(o1, d0)); enb = NOT en
Ndl_p1  dl   o1   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ NAND2, 1 fin: dl's rise is not timed (fb is high then); a light load on o1, whose fall closes the window
Ndl_p2  dl   d0   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: dl's rise is not timed
Ndl_n1  dl   d0   k9   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ d0, the late input, next to dl; 2 fins: dl falls inside fb's low phase at 6.5 GHz
Ndl_n2  k9   o1   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ o1 is high a cycle before d0 rises: k9 is already low
Nen_p1  k10  fb   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ clock at the rail side: k10 charged while fb is low; 2 fins, as on ref (dr_p)
Nen_p2  en   dl   k10  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ dl, the late input, next to en; 4 fins: en drives 16 fins of window and enb
Nen_n1  en   fbn  k11  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin: en fall is not timed
Nen_n2  k11  dl   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin
Neb_p   enb  en   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ enb drives the fbg gate
Neb_n   enb  en   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins into the fbg gate's enable
Cdl   dl   vss  {cwire}
Ck9   k9   vss  {cwire}
Ck10  k10  vss  {cwire}
Ck11  k11  vss  {cwire}
Cen   en   vss  {cwire}
Cenb  enb  vss  {cwire}

* M: set while rstb = 0, cleared by the first ref rising edge after release (static AOI21 + inverter)
* M holds the flops in S1, so the ref edge after release is the restart and fb's N-th edge after it is
* gated to fbg. In the MDLL start fb stands high through reset and rises one ring delay after ref falls,
* which a release straight from rstb would count. In PLL mode the release is asynchronous to fb, but only
* flop 2 changes at the first edge from S1, so a release on an fb edge leaves S1 or S2, both legal.
Nmb_n1  mb   rst   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ Mb = NOT(rst + M.refb)
Nmb_n2  mb   mm    k12  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ holds Mb low until ref rises
Nmb_n3  k12  refn  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin, static
Nmb_p1  k13  rst   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ rail side, 4 fins: Mb rises fast at the ref edge (release window closes well before fb falls)
Nmb_p2  mb   mm    k13  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ keeps Mb high once M = 0
Nmb_p3  mb   refn  k13  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ ref rising: Mb rises
Nmm_p   mm   mb    vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ M, 4 fins: drives 12 fins of window and hold gates; its fall closes the release window
Nmm_n   mm   mb    vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ M, 4 fins
Cmb   mb   vss  {cwire}
Ck12  k12  vss  {cwire}
Ck13  k13  vss  {cwire}
Cmm   mm   vss  {cwire}

* Count hold: hd = M, hb = NOT M, buffered so that M's edge (which also closes the start window) keeps
* its light load; the flops leave S1 only after the start edge, so an fb edge before it is never counted
Nhb_p  hb   mm   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin: the only load it adds on M
Nhb_n  hb   mm   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin: release is not timed (it has a ring period)
Nhd_p  hd   hb   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: drives 10 reset gates
Nhd_n  hd   hb   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: drives 10 reset gates
Chb  hb   vss  {cwire}
Chd  hd   vss  {cwire}

* Window: xb = NOT(inj_en.(M + en.o1)); selb = NOT(sel.inj_en.(M + en.o1)); sel = NAND(xb, selb)
Nxb_n1  k14   inj_en  vss  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ static mode input at the rail side; 3 fins, shared by both branches
Nxb_n2  xb    mm      k14  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: static in reset
Nxb_n3  xb    en      k15  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ en, the late input, next to xb: only xb discharges when en rises
Nxb_n4  k15   o1      k14  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ 3 fins: opening path
Nxb_p1  xb    inj_en  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static mode input, 2 fins
Nxb_p2  k16   mm      vdd  vdd  pmos_lvt  nfin=5  delvtrand={mc*agauss(0,vt_sigma/sqrt(5),1)}  $ 5 fins, rail side: k16 stays charged, so the close is fast
Nxb_p3  xb    en      k16  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin: en falls after o1 has closed the window, off the timed path (light load on en)
Nxb_p4  xb    o1      k16  vdd  pmos_lvt  nfin=5  delvtrand={mc*agauss(0,vt_sigma/sqrt(5),1)}  $ 5 fins: close, o1 falls and xb rises within T/2 of the N-th edge at 6.5 GHz
Nsb_n1  selb  sel     k17  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ selb pull-down, 4 high: falls after sel has risen
Nsb_n2  k17   inj_en  k18  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ 4 in series: 3 fins
Nsb_n3  k18   mm      vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: static
Nsb_n4  k18   en      k19  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ 3 fins
Nsb_n5  k19   o1      vss  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ 3 fins
Nsb_p1  selb  sel     vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: selb rises as sel falls in PLL mode
Nsb_p2  selb  inj_en  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin: PLL mode holds selb high
Nsb_p3  k20   mm      vdd  vdd  pmos_lvt  nfin=5  delvtrand={mc*agauss(0,vt_sigma/sqrt(5),1)}  $ 5 fins, rail side: k20 stays charged
Nsb_p4  selb  en      k20  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ 1 fin: as xb_p3, off the timed path
Nsb_p5  selb  o1      k20  vdd  pmos_lvt  nfin=5  delvtrand={mc*agauss(0,vt_sigma/sqrt(5),1)}  $ 5 fins: close, o1 falls and selb rises before xb has made sel fall
Nse_p1  sel   xb      vdd  vdd  pmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ 3 fins: sel's rise opens the window at least 15 ps before fb's N-th rise at 6.5 GHz
Nse_p2  sel   selb    vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: a mux input load
Nse_n1  sel   xb      k21  vss  nmos_lvt  nfin=5  delvtrand={mc*agauss(0,vt_sigma/sqrt(5),1)}  $ 5 fins: falls only once selb is high; the close's last stage
Nse_n2  k21   selb    vss  vss  nmos_lvt  nfin=5  delvtrand={mc*agauss(0,vt_sigma/sqrt(5),1)}  $ 5 fins: 2 in series
Cxb    xb    vss  {cwire}
Ck14   k14   vss  {cwire}
Ck15   k15   vss  {cwire}
Ck16   k16   vss  {cwire}
Cselb  selb  vss  {cwire}
Ck17   k17   vss  {cwire}
Ck18   k18   vss  {cwire}
Ck19   k19   vss  {cwire}
Ck20   k20   vss  {cwire}
Csel   sel   vss  {cwire}
Ck21   k21   vss  {cwire}

.ends divider
