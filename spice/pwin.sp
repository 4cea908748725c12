* ==============================================================================
* pwin.sp               Phase window flops beside the PFD: pe_early, pe_late
* ==============================================================================
* Each flop is a rising-edge D flip-flop of six NAND gates with an active-low preset (en):
*   n1 = nand(en,n4,n2)   n2 = nand(n1,ck)   n3 = nand(n2,ck,n4)   n4 = nand(n3,d)
*   q  = nand(en,n2,qb)   qb = nand(q,n3)
* late flop: ck = rck (refg delayed), d = f2 (fbg buffered): qb set when fbg had not risen
* early flop: ck = fck (fbg delayed), d = r2 (refg buffered): qb set when refg had not risen
* pe_early = qb of the early flop; pe_late = qb of the late flop unless the early flop is set: an fbg edge
* earlier than refg by more than fbg's high phase also reads late in the late flop.

.subckt pwin refg fbg en pe_early pe_late vdd vss

* sizes
* A bound is the delay from r2 (f2) to rck (fck), less the flop's set-up, plus the difference of the two
* input paths. With gate delays alone (a 2-fin inverter into the 16-fin clock driver) the bound read 8.3 ps
* at ff_m40c and 13.6 at ss_105c, mc = 0: a spread of 1.65 that left no room in 7-15 ps for mismatch. Part of
* the bound now comes from an ideal resistor into the clock driver's gate (r_spread only: no temperature,
* supply or mismatch): 8.2 ps at ff_m40c -40 C, 12.7 at ss_105c 105 C, a spread of 1.55. Mismatch (tt 105 C,
* seeds one group at a time): the 2-fin input inverters give about half of it, as a shift of the whole
* window; 2-fin flop gates gave as much again, so the flops have 6 fins.

* input buffers
Nr1p   r1    refg  vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ refg's only load here, 2+2 fins: a quarter of the PFD's 16
Nr1n   r1    refg  vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nr2p   r2    r1    vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ fan-out 2 for r1, whose mismatch moves the window; drives the early flop's d (12 fins) and the delay (8)
Nr2n   r2    r1    vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nf1p   f1    fbg   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ copy on fbg: equal load on both inputs
Nf1n   f1    fbg   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nf2p   f2    f1    vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nf2n   f2    f1    vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* clock delays: r2 -> rck, f2 -> fck
Nrc1p  rc1   r2    vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 4 fins: with 2 this stage's mismatch moved the bound as much as the input's
Nrc1n  rc1   r2    vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Rrd    rc1   rcr   {3.2k*r_spread}                                                            $ into 16 fins of gate, 0.88 ps a kOhm at tt: centres the window (4k: 15.3 ps at ss_105c 105 C, seed 9; 8.2 at ff_m40c)
Nrc2p  rck   rcr   vdd  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ clock driver: 24 fins of clock gates, sharp so the flop's race is short
Nrc2n  rck   rcr   vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nfc1p  fc1   f2    vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ copy of the ref side
Nfc1n  fc1   f2    vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Rfd    fc1   fcr   {3.2k*r_spread}
Nfc2p  fck   fcr   vdd  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nfc2n  fck   fcr   vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}

* late flop: ck = rck, d = f2
Nl1pa  la1    en     vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ n1: follows d through n4 while ck is low; 6 fins in the race (matching)
Nl1pb  la1    la4    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl1pc  la1    la2    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl1na  la1    la4    l1_s1  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl1nb  l1_s1  la2    l1_s2  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl1nc  l1_s2  en     vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl2pa  la2    la1    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ n2: falls at the clock edge while n1 is high (fbg in: q set)
Nl2pb  la2    rck    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl2na  la2    la1    l2_s   vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl2nb  l2_s   rck    vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl3pa  la3    la2    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ n3: falls at the clock edge while n4 is high (fbg not in: qb set)
Nl3pb  la3    rck    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl3pc  la3    la4    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl3na  la3    la2    l3_s1  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl3nb  l3_s1  rck    l3_s2  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl3nc  l3_s2  la4    vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl4pa  la4    la3    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ n4: falls as d rises, the set-up's first gate
Nl4pb  la4    f2     vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl4na  la4    la3    l4_s   vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl4nb  l4_s   f2     vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nl5pa  lq     en     vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ output latch, held to the next clock edge; 4 fins: with 2 the flags took over 100 ps at ss_105c
Nl5pb  lq     la2    vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl5pc  lq     lqb    vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl5na  lq     la2    l5_s1  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl5nb  l5_s1  lqb    l5_s2  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl5nc  l5_s2  en     vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl6pa  lqb    lq     vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl6pb  lqb    la3    vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl6na  lqb    lq     l6_s   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nl6nb  l6_s   la3    vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* early flop: ck = fck, d = r2 (copy of the late flop)
Ne1pa  ea1    en     vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne1pb  ea1    ea4    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne1pc  ea1    ea2    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne1na  ea1    ea4    e1_s1  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne1nb  e1_s1  ea2    e1_s2  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne1nc  e1_s2  en     vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne2pa  ea2    ea1    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne2pb  ea2    fck    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne2na  ea2    ea1    e2_s   vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne2nb  e2_s   fck    vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne3pa  ea3    ea2    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne3pb  ea3    fck    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne3pc  ea3    ea4    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne3na  ea3    ea2    e3_s1  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne3nb  e3_s1  fck    e3_s2  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne3nc  e3_s2  ea4    vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne4pa  ea4    ea3    vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne4pb  ea4    r2     vdd    vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne4na  ea4    ea3    e4_s   vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne4nb  e4_s   r2     vss    vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ne5pa  eq     en     vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne5pb  eq     ea2    vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne5pc  eq     eqb    vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne5na  eq     ea2    e5_s1  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne5nb  e5_s1  eqb    e5_s2  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne5nc  e5_s2  en     vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne6pa  eqb    eq     vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne6pb  eqb    ea3    vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne6na  eqb    eq     e6_s   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ne6nb  e6_s   ea3    vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* outputs to the logic's synchronisers
Noep   pe_early  eq   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ pe_early = NOT eq; 4 fins into the route to the logic
Noen   pe_early  eq   vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nolpa  ol_m      lq   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ pe_late = NOR(lq, eqb): late unless the early flop is set
Nolpb  pe_late   eqb  ol_m  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nolna  pe_late   lq   vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nolnb  pe_late   eqb  vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* wire loads
Cw0   r1     vss  {cwire}
Cw1   r2     vss  {cwire}
Cw2   rc1    vss  {cwire}
Cw3   rck    vss  {cwire}
Cw4   f1     vss  {cwire}
Cw5   f2     vss  {cwire}
Cw6   fc1    vss  {cwire}
Cw7   fck    vss  {cwire}
Cw8   la1    vss  {cwire}
Cw9   la2    vss  {cwire}
Cw10  la3    vss  {cwire}
Cw11  la4    vss  {cwire}
Cw12  lq     vss  {cwire}
Cw13  lqb    vss  {cwire}
Cw14  l1_s1  vss  {cwire}
Cw15  l1_s2  vss  {cwire}
Cw16  l2_s   vss  {cwire}
Cw17  l3_s1  vss  {cwire}
Cw18  l3_s2  vss  {cwire}
Cw19  l4_s   vss  {cwire}
Cw20  l5_s1  vss  {cwire}
Cw21  l5_s2  vss  {cwire}
Cw22  l6_s   vss  {cwire}
Cw23  ea1    vss  {cwire}
Cw24  ea2    vss  {cwire}
Cw25  ea3    vss  {cwire}
Cw26  ea4    vss  {cwire}
Cw27  eq     vss  {cwire}
Cw28  eqb    vss  {cwire}
Cw29  e1_s1  vss  {cwire}
Cw30  e1_s2  vss  {cwire}
Cw31  e2_s   vss  {cwire}
Cw32  e3_s1  vss  {cwire}
Cw33  e3_s2  vss  {cwire}
Cw34  e4_s   vss  {cwire}
Cw35  e5_s1  vss  {cwire}
Cw36  e5_s2  vss  {cwire}
Cw37  e6_s   vss  {cwire}
Cw38  ol_m   vss  {cwire}
Cw39  pe_early  vss  {cwire}
Cw40  pe_late   vss  {cwire}
Cw41  rcr    vss  {cwire}
Cw42  fcr    vss  {cwire}

* pe_early and pe_late run to the logic, a route between blocks: about 1 fF each (c_spread)
Crt_e  pe_early  vss  {1f*c_spread}
Crt_l  pe_late   vss  {1f*c_spread}

.ends pwin
