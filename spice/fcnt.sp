* ==============================================================================
* fcnt.sp               Ring-cycle counter: fb / 4 into a 9-bit ripple count
* ==============================================================================

* fb input: all that the ring sees of fcnt (the loop bench carries it alone while fcnt is stopped)
.subckt fcnt_in fb fbn vdd vss
Nin_p  fbn  fb   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ the ring sees 4 fins
Nin_n  fbn  fb   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cfbn  fbn  vss  {cwire}

.ends fcnt_in

.subckt fcnt fb cnt_en rst c0 c1 c2 c3 c4 c5 c6 c7 c8 ovf vdd vss

* fb input
Xin  fb   fbn  vdd  vss  fcnt_in

* fb / 2: TSPC, q2 toggles at every fbn rise
* The prescaler is dynamic: it runs whenever the ring runs, which refreshes its nodes every cycle.
Np1_1  a1   q2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np1_2  x1   fbn  a1   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np1_3  x1   q2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np1_4  y1   fbn  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np1_5  y1   x1   e1   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np1_6  e1   fbn  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np1_7  q2   y1   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: q2 clocks the second stage
Np1_8  q2   y1   h1   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Np1_9  h1   fbn  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ca1  a1   vss  {cwire}
Cx1  x1   vss  {cwire}
Cy1  y1   vss  {cwire}
Ce1  e1   vss  {cwire}
Ch1  h1   vss  {cwire}
Cq2  q2   vss  {cwire}

* fb / 4: TSPC, q4 toggles at every q2 rise
Np2_1  a2   q4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2_2  x2   q2   a2   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2_3  x2   q4   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2_4  y2   q2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2_5  y2   x2   e2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2_6  e2   q2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2_7  q4   y2   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins: q4 drives the retimer and the gate
Np2_8  q4   y2   h2   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Np2_9  h2   q2   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ca2  a2   vss  {cwire}
Cx2  x2   vss  {cwire}
Cy2  y2   vss  {cwire}
Ce2  e2   vss  {cwire}
Ch2  h2   vss  {cwire}
Cq4  q4   vss  {cwire}
Nq4b_p  q4b  q4   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 8 retimer clock gates
Nq4b_n  q4b  q4   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cq4b  q4b  vss  {cwire}

* cnt_en retimer
* Static master-slave flops: the first samples cnt_en at q4's rise and has half a q4 period to settle,
* the second samples it at q4's fall, so en_r changes only while q4 is low and the gated clock has no
* runt. A TSPC second flop let en_r sag below vdd / 2 in every q4 high phase at ss_105c (its output
* floats while it holds), which is when the gate uses en_r.
Nr1_tap  ra1   q4    cnt_en  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tan  ra1   q4b   cnt_en  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_ibp  rb1   ra1   vdd     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_ibn  rb1   ra1   vss     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_icp  rc1   rb1   vdd     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_icn  rc1   rb1   vss     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tbp  ra1   q4b   rc1     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tbn  ra1   q4    rc1     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tcp  rs1   q4b   rb1     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tcn  rs1   q4    rb1     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_isp  en_s  rs1   vdd     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ en_s = cnt_en at q4's rise
Nr1_isn  en_s  rs1   vss     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_iup  ru1   en_s  vdd     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_iun  ru1   en_s  vss     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tdp  rs1   q4    ru1     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr1_tdn  rs1   q4b   ru1     vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cra1   ra1   vss  {cwire}
Crb1   rb1   vss  {cwire}
Crc1   rc1   vss  {cwire}
Crs1   rs1   vss  {cwire}
Cen_s  en_s  vss  {cwire}
Cru1   ru1   vss  {cwire}
Nr2_tap  ra2   q4b   en_s  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tan  ra2   q4    en_s  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_ibp  rb2   ra2   vdd   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_ibn  rb2   ra2   vss   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_icp  rc2   rb2   vdd   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_icn  rc2   rb2   vss   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tbp  ra2   q4    rc2   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tbn  ra2   q4b   rc2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tcp  rs2   q4    rb2   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tcn  rs2   q4b   rb2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_isp  en_r  rs2   vdd   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ en_r = en_s at q4's fall
Nr2_isn  en_r  rs2   vss   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_iup  ru2   en_r  vdd   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_iun  ru2   en_r  vss   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tdp  rs2   q4b   ru2   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nr2_tdn  rs2   q4    ru2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cra2   ra2   vss  {cwire}
Crb2   rb2   vss  {cwire}
Crc2   rc2   vss  {cwire}
Crs2   rs2   vss  {cwire}
Cen_r  en_r  vss  {cwire}
Cru2   ru2   vss  {cwire}

* gated clock: gclk = q4 AND en_r, low while stopped
Ng_p1  gclkb  q4     vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ng_p2  gclkb  en_r   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ng_n1  gclkb  q4     gk   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ 2 fins in series: gclkb falls as fast as it rises
Ng_n2  gk     en_r   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ngi_p  gclk   gclkb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ngi_n  gclk   gclkb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cgk     gk     vss  {cwire}
Cgclkb  gclkb  vss  {cwire}
Cgclk   gclk   vss  {cwire}

* reset buffer
Nrb_p  rstb  rst  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ static, slow is fine: 10 NAND inputs
Nrb_n  rstb  rst  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Crstb  rstb  vss  {cwire}

* ------------------------------------------------------------------------------
* count: static master-slave toggle stages
* ------------------------------------------------------------------------------
* Transmission-gate latches keep every bit static: a count is held for microseconds between windows,
* with each bit's clock stopped at either level. Each bit toggles when the bit below falls (its
* clock is the lower bit's sf, its clock's complement the lower bit itself).
* rst clears bit 0's two latches and every master. Above bit 0 the slave needs no reset of its own: with
* the bit below cleared, a bit's clock is high and its slave copies the cleared master.

* bit 0, clocked by the gated fb / 4
Nta0p   ma0  gclk   sf0  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ D = NOT q: master open while ck is low
Nta0n   ma0  gclkb  sf0  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb0p1  mb0  ma0    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ NAND with rstb: mb = 1 in reset
Nmb0p2  mb0  rstb   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb0n1  mb0  ma0    u0   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb0n2  u0   rstb   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf0p   mf0  mb0    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf0n   mf0  mb0    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb0p   ma0  gclkb  mf0  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ master holds while ck is high
Ntb0n   ma0  gclk   mf0  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc0p   sa0  gclkb  mb0  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ slave open while ck is high
Ntc0n   sa0  gclk   mb0  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb0p1  w0   rst    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ NOR with rst: gclk is low while stopped
Nsb0p2  c0   sa0    w0   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb0n1  c0   sa0    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb0n2  c0   rst    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf0p   sf0  c0     vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ NOT q: next bit's clock
Nsf0n   sf0  c0     vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd0p   sa0  gclk   sf0  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ slave holds while ck is low
Ntd0n   sa0  gclkb  sf0  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma0  ma0  vss  {cwire}
Cmb0  mb0  vss  {cwire}
Cu0   u0   vss  {cwire}
Cmf0  mf0  vss  {cwire}
Csa0  sa0  vss  {cwire}
Cw0   w0   vss  {cwire}
Cc0   c0   vss  {cwire}
Csf0  sf0  vss  {cwire}

* bit 1
Nta1p   ma1  sf0   sf1  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta1n   ma1  c0    sf1  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb1p1  mb1  ma1   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb1p2  mb1  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb1n1  mb1  ma1   u1   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb1n2  u1   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf1p   mf1  mb1   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf1n   mf1  mb1   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb1p   ma1  c0    mf1  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb1n   ma1  sf0   mf1  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc1p   sa1  c0    mb1  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc1n   sa1  sf0   mb1  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb1p   c1   sa1   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb1n   c1   sa1   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf1p   sf1  c1    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf1n   sf1  c1    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd1p   sa1  sf0   sf1  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd1n   sa1  c0    sf1  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma1  ma1  vss  {cwire}
Cmb1  mb1  vss  {cwire}
Cu1   u1   vss  {cwire}
Cmf1  mf1  vss  {cwire}
Csa1  sa1  vss  {cwire}
Cc1   c1   vss  {cwire}
Csf1  sf1  vss  {cwire}

* bit 2
Nta2p   ma2  sf1   sf2  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta2n   ma2  c1    sf2  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb2p1  mb2  ma2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb2p2  mb2  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb2n1  mb2  ma2   u2   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb2n2  u2   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf2p   mf2  mb2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf2n   mf2  mb2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb2p   ma2  c1    mf2  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb2n   ma2  sf1   mf2  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc2p   sa2  c1    mb2  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc2n   sa2  sf1   mb2  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb2p   c2   sa2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb2n   c2   sa2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf2p   sf2  c2    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf2n   sf2  c2    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd2p   sa2  sf1   sf2  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd2n   sa2  c1    sf2  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma2  ma2  vss  {cwire}
Cmb2  mb2  vss  {cwire}
Cu2   u2   vss  {cwire}
Cmf2  mf2  vss  {cwire}
Csa2  sa2  vss  {cwire}
Cc2   c2   vss  {cwire}
Csf2  sf2  vss  {cwire}

* bit 3
Nta3p   ma3  sf2   sf3  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta3n   ma3  c2    sf3  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb3p1  mb3  ma3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb3p2  mb3  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb3n1  mb3  ma3   u3   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb3n2  u3   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf3p   mf3  mb3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf3n   mf3  mb3   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb3p   ma3  c2    mf3  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb3n   ma3  sf2   mf3  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc3p   sa3  c2    mb3  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc3n   sa3  sf2   mb3  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb3p   c3   sa3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb3n   c3   sa3   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf3p   sf3  c3    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf3n   sf3  c3    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd3p   sa3  sf2   sf3  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd3n   sa3  c2    sf3  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma3  ma3  vss  {cwire}
Cmb3  mb3  vss  {cwire}
Cu3   u3   vss  {cwire}
Cmf3  mf3  vss  {cwire}
Csa3  sa3  vss  {cwire}
Cc3   c3   vss  {cwire}
Csf3  sf3  vss  {cwire}

* bit 4
Nta4p   ma4  sf3   sf4  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta4n   ma4  c3    sf4  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb4p1  mb4  ma4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb4p2  mb4  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb4n1  mb4  ma4   u4   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb4n2  u4   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf4p   mf4  mb4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf4n   mf4  mb4   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb4p   ma4  c3    mf4  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb4n   ma4  sf3   mf4  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc4p   sa4  c3    mb4  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc4n   sa4  sf3   mb4  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb4p   c4   sa4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb4n   c4   sa4   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf4p   sf4  c4    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf4n   sf4  c4    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd4p   sa4  sf3   sf4  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd4n   sa4  c3    sf4  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma4  ma4  vss  {cwire}
Cmb4  mb4  vss  {cwire}
Cu4   u4   vss  {cwire}
Cmf4  mf4  vss  {cwire}
Csa4  sa4  vss  {cwire}
Cc4   c4   vss  {cwire}
Csf4  sf4  vss  {cwire}

* bit 5
Nta5p   ma5  sf4   sf5  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta5n   ma5  c4    sf5  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb5p1  mb5  ma5   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb5p2  mb5  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb5n1  mb5  ma5   u5   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb5n2  u5   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf5p   mf5  mb5   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf5n   mf5  mb5   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb5p   ma5  c4    mf5  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb5n   ma5  sf4   mf5  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc5p   sa5  c4    mb5  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc5n   sa5  sf4   mb5  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb5p   c5   sa5   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb5n   c5   sa5   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf5p   sf5  c5    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf5n   sf5  c5    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd5p   sa5  sf4   sf5  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd5n   sa5  c4    sf5  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma5  ma5  vss  {cwire}
Cmb5  mb5  vss  {cwire}
Cu5   u5   vss  {cwire}
Cmf5  mf5  vss  {cwire}
Csa5  sa5  vss  {cwire}
Cc5   c5   vss  {cwire}
Csf5  sf5  vss  {cwire}

* bit 6
Nta6p   ma6  sf5   sf6  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta6n   ma6  c5    sf6  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb6p1  mb6  ma6   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb6p2  mb6  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb6n1  mb6  ma6   u6   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb6n2  u6   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf6p   mf6  mb6   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf6n   mf6  mb6   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb6p   ma6  c5    mf6  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb6n   ma6  sf5   mf6  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc6p   sa6  c5    mb6  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc6n   sa6  sf5   mb6  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb6p   c6   sa6   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb6n   c6   sa6   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf6p   sf6  c6    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf6n   sf6  c6    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd6p   sa6  sf5   sf6  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd6n   sa6  c5    sf6  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma6  ma6  vss  {cwire}
Cmb6  mb6  vss  {cwire}
Cu6   u6   vss  {cwire}
Cmf6  mf6  vss  {cwire}
Csa6  sa6  vss  {cwire}
Cc6   c6   vss  {cwire}
Csf6  sf6  vss  {cwire}

* bit 7
Nta7p   ma7  sf6   sf7  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta7n   ma7  c6    sf7  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb7p1  mb7  ma7   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb7p2  mb7  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb7n1  mb7  ma7   u7   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb7n2  u7   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf7p   mf7  mb7   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf7n   mf7  mb7   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb7p   ma7  c6    mf7  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb7n   ma7  sf6   mf7  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc7p   sa7  c6    mb7  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc7n   sa7  sf6   mb7  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb7p   c7   sa7   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb7n   c7   sa7   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf7p   sf7  c7    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf7n   sf7  c7    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd7p   sa7  sf6   sf7  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd7n   sa7  c6    sf7  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma7  ma7  vss  {cwire}
Cmb7  mb7  vss  {cwire}
Cu7   u7   vss  {cwire}
Cmf7  mf7  vss  {cwire}
Csa7  sa7  vss  {cwire}
Cc7   c7   vss  {cwire}
Csf7  sf7  vss  {cwire}

* bit 8
Nta8p   ma8  sf7   sf8  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nta8n   ma8  c7    sf8  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb8p1  mb8  ma8   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb8p2  mb8  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb8n1  mb8  ma8   u8   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb8n2  u8   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf8p   mf8  mb8   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf8n   mf8  mb8   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb8p   ma8  c7    mf8  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb8n   ma8  sf7   mf8  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc8p   sa8  c7    mb8  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc8n   sa8  sf7   mb8  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb8p   c8   sa8   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb8n   c8   sa8   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf8p   sf8  c8    vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf8n   sf8  c8    vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd8p   sa8  sf7   sf8  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd8n   sa8  c7    sf8  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma8  ma8  vss  {cwire}
Cmb8  mb8  vss  {cwire}
Cu8   u8   vss  {cwire}
Cmf8  mf8  vss  {cwire}
Csa8  sa8  vss  {cwire}
Cc8   c8   vss  {cwire}
Csf8  sf8  vss  {cwire}

* overflow: set by c8's carry (c8 falling), never by a further one, cleared by rst
Nta9    ma9  sf8   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ D = 1: loaded while c8 is high
Nmb9p1  mb9  ma9   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb9p2  mb9  rstb  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb9n1  mb9  ma9   u9   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmb9n2  u9   rstb  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf9p   mf9  mb9   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nmf9n   mf9  mb9   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb9p   ma9  c8    mf9  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntb9n   ma9  sf8   mf9  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc9p   sa9  c8    mb9  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntc9n   sa9  sf8   mb9  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb9p   ovf  sa9   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsb9n   ovf  sa9   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf9p   sf9  ovf   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsf9n   sf9  ovf   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd9p   sa9  sf8   sf9  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ntd9n   sa9  c8    sf9  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cma9  ma9  vss  {cwire}
Cmb9  mb9  vss  {cwire}
Cu9   u9   vss  {cwire}
Cmf9  mf9  vss  {cwire}
Csa9  sa9  vss  {cwire}
Covf  ovf  vss  {cwire}
Csf9  sf9  vss  {cwire}

.ends fcnt
