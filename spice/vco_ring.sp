* ==============================================================================
* vco_ring.sp           Edge-replacing ring oscillator with band capacitors
* ==============================================================================

.subckt vco_ring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vdd vss

* starving current
* Every nmos starver mirrors vtn, the tuning stage's output diode, and the pmos starvers take vpb from a
* replica of one stage's nmos starver, so both halves carry one current. ibias sets the tail, and trim acts
* on the whole starving current through it.
Nnrv  vpb  vtn  vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ replica of a starver
Nprd  vpb  vpb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Cwvpb  vpb  vss  {cwire}

* tuning stage: ibias diode and tail reference
* Stacks of four: a single device's output conductance let the tail follow the pair's source node, which
* moves 80 mV with temperature, and added 15 % of current hot.
Nnbd_0  ibias    ibias  nnbd_x0  vss  nmos_lvt  nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}   $ ibias diode, as a 4-fin device
Nnbd_1  nnbd_x0  ibias  nnbd_x1  vss  nmos_lvt  nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nnbd_2  nnbd_x1  ibias  nnbd_x2  vss  nmos_lvt  nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nnbd_3  nnbd_x2  ibias  vss      vss  nmos_lvt  nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Ntm_0   ptd      ibias  ntm_x0   vss  nmos_lvt  nfin=29   delvtrand={mc*agauss(0,vt_sigma/sqrt(29),1)}   $ 1:1 copy of ibias
Ntm_1   ntm_x0   ibias  ntm_x1   vss  nmos_lvt  nfin=29   delvtrand={mc*agauss(0,vt_sigma/sqrt(29),1)}
Ntm_2   ntm_x1   ibias  ntm_x2   vss  nmos_lvt  nfin=29   delvtrand={mc*agauss(0,vt_sigma/sqrt(29),1)}
Ntm_3   ntm_x2   ibias  vss      vss  nmos_lvt  nfin=29   delvtrand={mc*agauss(0,vt_sigma/sqrt(29),1)}
Nptd_0  ptd      ptd    nptd_x0  vdd  pmos_lvt  nfin=236  delvtrand={mc*agauss(0,vt_sigma/sqrt(236),1)}  $ weak inversion: the tails need 0.1 V
Nptd_1  nptd_x0  ptd    nptd_x1  vdd  pmos_lvt  nfin=236  delvtrand={mc*agauss(0,vt_sigma/sqrt(236),1)}
Nptd_2  nptd_x1  ptd    nptd_x2  vdd  pmos_lvt  nfin=236  delvtrand={mc*agauss(0,vt_sigma/sqrt(236),1)}
Nptd_3  nptd_x2  ptd    vdd      vdd  pmos_lvt  nfin=236  delvtrand={mc*agauss(0,vt_sigma/sqrt(236),1)}
Cwib       ibias    vss  {cwire}
Cwnnbd_x0  nnbd_x0  vss  {cwire}
Cwnnbd_x1  nnbd_x1  vss  {cwire}
Cwnnbd_x2  nnbd_x2  vss  {cwire}
Cwntm_x0   ntm_x0   vss  {cwire}
Cwntm_x1   ntm_x1   vss  {cwire}
Cwntm_x2   ntm_x2   vss  {cwire}
Cwptd      ptd      vss  {cwire}
Cwnptd_x0  nptd_x0  vss  {cwire}
Cwnptd_x1  nptd_x1  vss  {cwire}
Cwnptd_x2  nptd_x2  vss  {cwire}

* tuning stage: degenerated pair, vctrl against vrf
* One tail a side with Rdeg between the sources: no bias current crosses Rdeg, which saves 60 mV of the
* tails' headroom at ss -40 C. Rdeg sets the slope (at most 1/Rdeg, 92 uA/V) well inside the pair's linear range, so
* the window spans only 0.4..0.6 of the tail and the slope hardly moves with temperature.
* pmos_slvt: the pair's sources sit at vrf + Vsg, and an lvt pair left its tails under 0.1 V at ss -40 C.
Rrf1  vdd  vrf  {3.3k*r_spread}  $ vrf = 0.45 vdd; 1.5 kohm source: settles in ps, 5 nV/rtHz
Rrf2  vrf  vss  {2.7k*r_spread}
Nptl_0  sl       ptd  nptl_x0  vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}  $ tail, ibias / 2
Nptl_1  nptl_x0  ptd  nptl_x1  vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}
Nptl_2  nptl_x1  ptd  nptl_x2  vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}
Nptl_3  nptl_x2  ptd  vdd      vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}
Nptr_0  sr       ptd  nptr_x0  vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}  $ tail, ibias / 2
Nptr_1  nptr_x0  ptd  nptr_x1  vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}
Nptr_2  nptr_x1  ptd  nptr_x2  vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}
Nptr_3  nptr_x2  ptd  vdd      vdd  pmos_lvt  nfin=118  delvtrand={mc*agauss(0,vt_sigma/sqrt(118),1)}
Rdeg  sl   sr   {10.8696k*r_spread}  $ K_VCO/f 0.63-1.02 /V over the corners (mean of the bands in use)
Npl  vss  vctrl  sl   vdd  pmos_slvt  nfin=353  delvtrand={mc*agauss(0,vt_sigma/sqrt(353),1)}
Npr  vtn  vrf    sr   vdd  pmos_slvt  nfin=353  delvtrand={mc*agauss(0,vt_sigma/sqrt(353),1)}  $ f rises with vctrl: this side takes more
Ndp  vtn  vtn    vss  vss  nmos_lvt   nfin=8    delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}    $ output diode: each 8-fin starver copies it 1:1
Cwvrf      vrf      vss  {cwire}
Cwsl       sl       vss  {cwire}
Cwsr       sr       vss  {cwire}
Cwvtn      vtn      vss  {cwire}
Cwnptl_x0  nptl_x0  vss  {cwire}
Cwnptl_x1  nptl_x1  vss  {cwire}
Cwnptl_x2  nptl_x2  vss  {cwire}
Cwnptr_x0  nptr_x0  vss  {cwire}
Cwnptr_x1  nptr_x1  vss  {cwire}
Cwnptr_x2  nptr_x2  vss  {cwire}

* band bits inverted, for the nmos halves of the band switches
Nbi0p  bn0  b0   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi0n  bn0  b0   vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi1p  bn1  b1   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi1n  bn1  b1   vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi2p  bn2  b2   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi2n  bn2  b2   vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi3p  bn3  b3   vdd  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nbi3n  bn3  b3   vss  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwbn0  bn0  vss  {cwire}
Cwbn1  bn1  vss  {cwire}
Cwbn2  bn2  vss  {cwire}
Cwbn3  bn3  vss  {cwire}

* ref conditioner: an inverter, then a copy of a starved stage, so refc has fb's slew and load
Ncip  refi  ref  vdd  vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ drives the 12-fin switches as the mux drives stage a
Ncin  refi  ref  vss  vss  nmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Cwci_refi  refi  vss  {cwire}
Npcs  cp    vpb   vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Npc   refc  refi  cp   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}  $ switches strong against the starvers, so the starvers set the edge
Nnc   refc  refi  cn   vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nncv  cn    vtn   vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ starver
Cwc_cp    cp    vss  {cwire}
Cwc_cn    cn    vss  {cwire}
Cwc_refc  refc  vss  {cwire}

* band capacitors on refc: fb's set (in while the bit is low)
* Every band switch is a transmission gate. A pmos alone passed a stage's low level only down to its
* threshold, and the plate crept on below it through the low phase, so the plate's level at the next edge
* depended on how long the stage had been low: the ring remembered an injected edge.
Npcb3  cc3  b3   refc  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nncb3  cc3  bn3  refc  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ccb3     cc3   vss  {1.91e-15*c_spread}
Cwc_cc3  cc3   vss  {cwire}
Ccf      refc  vss  {2e-16*c_spread}    $ fixed load, as on each stage

* mux: n1 = not(refc.sel), n2 = not(fb.selb), mx = not(n1.n2)
* No consensus term refc.fb: sel and selb overlap at each change, which keeps the mux hazard-free. A
* consensus gate toggles with fb only while refc is high, and moved the ring period by 1.4 ps between
* the two halves of a reference period (a -32.6 dBc spur at N = 14, tt).
Nm1p0  n1    refc  vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm1p1  n1    sel   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm1n0  m1x0  sel   vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm1n1  n1    refc  m1x0  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwm1_m1x0  m1x0  vss  {cwire}
Cwm1_n1    n1    vss  {cwire}
Nm2p0  n2    fb    vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm2p1  n2    selb  vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm2n0  m2x0  selb  vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm2n1  n2    fb    m2x0  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwm2_m2x0  m2x0  vss  {cwire}
Cwm2_n2    n2    vss  {cwire}
Nm4p0  mx    n1   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm4p1  mx    n2   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm4n1  m4x1  n2   vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm4n2  mx    n1   m4x1  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwm4_m4x1  m4x1  vss  {cwire}
Cwm4_mx    mx    vss  {cwire}

* dummy NAND inputs: fb and refc carry equal loads whatever the other's level
Nm3p0  n3f   fb   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm3p1  n3f   vdd  vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm3n0  m3x0  vdd  vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm3n1  n3f   fb   m3x0  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwm3_m3x0  m3x0  vss  {cwire}
Cwm3_n3f   n3f   vss  {cwire}
Nm5p0  n3r   refc  vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm5p1  n3r   vdd   vdd   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm5n0  m5x0  vdd   vss   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nm5n1  n3r   refc  m5x0  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cwm5_m5x0  m5x0  vss  {cwire}
Cwm5_n3r   n3r   vss  {cwire}

* five starved stages, mx -> s1 -> s2 -> s3 -> s4 -> fb
* Five, not three: three long ramps carried about a fifth of an injected edge's offset into the next cycles.
* Stages, band switches and capacitors, the mux and the conditioner are twice the size they were, on 1.84
* times the starving current: each node carries twice the capacitance against the same wire loads, so
* doubled wire loads (0.30 fF, the stand-in for layout) cost 6-7 % of f at the range's ends, not 11-12 %.
* Band capacitors with their nets' wire loads add up over the ring to 1:2:4:8 units of 1.46 fF: bit 0 on s2,
* bit 1 on s3 and s4, bit 2 on s1 to s4 at one unit a node, bit 3 on s1 to s4 and fb at 1.41 units (the
* off switches of the lower bits and the larger steps at the top make 7 units step as 8). A one-unit net is
* 1.31 fF + cwire. Switch fins go with their capacitor.

* starved stage a: mx -> s1
Npas  ap   vpb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Npa   s1   mx   ap   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nna   s1   mx   an   vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nnav  an   vtn  vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cwa_ap  ap   vss  {cwire}
Cwa_an  an   vss  {cwire}
Cwa_s1  s1   vss  {cwire}
Npab2  ac2  b2   s1   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nnab2  ac2  bn2  s1   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cab2     ac2  vss  {1.31e-15*c_spread}
Cwa_ac2  ac2  vss  {cwire}
Npab3  ac3  b3   s1   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnab3  ac3  bn3  s1   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cab3     ac3  vss  {1.91e-15*c_spread}  $ 1.41 units with cwire; the unit sized so that band 0 at VL stays under 3.18 GHz at ff 105 C
Cwa_ac3  ac3  vss  {cwire}
Caf      s1   vss  {2e-16*c_spread}    $ fixed load, as on each stage

* starved stage b: s1 -> s2
Npbs  bp   vpb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Npb   s2   s1   bp   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nnb   s2   s1   bn   vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nnbv  bn   vtn  vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cwb_bp  bp   vss  {cwire}
Cwb_bn  bn   vss  {cwire}
Cwb_s2  s2   vss  {cwire}
Npbb0  bc0  b0   s2   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nnbb0  bc0  bn0  s2   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cbb0     bc0  vss  {1.31e-15*c_spread}  $ one unit with cwire
Cwb_bc0  bc0  vss  {cwire}
Npbb2  bc2  b2   s2   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nnbb2  bc2  bn2  s2   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cbb2     bc2  vss  {1.31e-15*c_spread}
Cwb_bc2  bc2  vss  {cwire}
Npbb3  bc3  b3   s2   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnbb3  bc3  bn3  s2   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cbb3     bc3  vss  {1.91e-15*c_spread}
Cwb_bc3  bc3  vss  {cwire}
Cbf      s2   vss  {2e-16*c_spread}

* starved stage e: s2 -> s3
Npes  ep   vpb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Npe   s3   s2   ep   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nne   s3   s2   en   vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nnev  en   vtn  vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cwe_ep  ep   vss  {cwire}
Cwe_en  en   vss  {cwire}
Cwe_s3  s3   vss  {cwire}
Npeb1  ec1  b1   s3   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nneb1  ec1  bn1  s3   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ceb1     ec1  vss  {1.31e-15*c_spread}
Cwe_ec1  ec1  vss  {cwire}
Npeb2  ec2  b2   s3   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nneb2  ec2  bn2  s3   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ceb2     ec2  vss  {1.31e-15*c_spread}
Cwe_ec2  ec2  vss  {cwire}
Npeb3  ec3  b3   s3   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nneb3  ec3  bn3  s3   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ceb3     ec3  vss  {1.91e-15*c_spread}
Cwe_ec3  ec3  vss  {cwire}
Cef      s3   vss  {2e-16*c_spread}

* starved stage g: s3 -> s4
Npgs  gp   vpb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Npg   s4   s3   gp   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nng   s4   s3   gn   vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nngv  gn   vtn  vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cwg_gp  gp   vss  {cwire}
Cwg_gn  gn   vss  {cwire}
Cwg_s4  s4   vss  {cwire}
Npgb1  gc1  b1   s4   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nngb1  gc1  bn1  s4   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cgb1     gc1  vss  {1.31e-15*c_spread}
Cwg_gc1  gc1  vss  {cwire}
Npgb2  gc2  b2   s4   vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nngb2  gc2  bn2  s4   vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cgb2     gc2  vss  {1.31e-15*c_spread}
Cwg_gc2  gc2  vss  {cwire}
Npgb3  gc3  b3   s4   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nngb3  gc3  bn3  s4   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cgb3     gc3  vss  {1.91e-15*c_spread}
Cwg_gc3  gc3  vss  {cwire}
Cgf      s4   vss  {2e-16*c_spread}

* starved stage d: s4 -> fb
Npds  dp   vpb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Npd   fb   s4   dp   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nnd   fb   s4   dn   vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nndv  dn   vtn  vss  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cwd_dp  dp   vss  {cwire}
Cwd_dn  dn   vss  {cwire}
Cwd_fb  fb   vss  {cwire}
Npdb3  dc3  b3   fb   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nndb3  dc3  bn3  fb   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cdb3     dc3  vss  {1.91e-15*c_spread}
Cwd_dc3  dc3  vss  {cwire}
Cdf      fb   vss  {2e-16*c_spread}    $ fb and refc: bit 3 only, the mux and divider load the rest

* ck_ring tap from s1; s2, s3 and s4 carry equal dummies so the stage loads stay balanced
Nk1p  k1   s1   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nk1n  k1   s1   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwk1_k1  k1   vss  {cwire}
Nk2p  ck_ring  k1   vdd  vdd  pmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ drives the corrector's input
Nk2n  ck_ring  k1   vss  vss  nmos_lvt  nfin=3  delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Cwk2_ck_ring  ck_ring  vss  {cwire}
Nkd0p  kd0  s2   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nkd0n  kd0  s2   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwkd0_kd0  kd0  vss  {cwire}
Nkd1p  kd1  s3   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nkd1n  kd1  s3   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwkd1_kd1  kd1  vss  {cwire}
Nkd2p  kd2  s4   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nkd2n  kd2  s4   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwkd2_kd2  kd2  vss  {cwire}

.ends vco_ring
