* ==============================================================================
* vco_ring.sp           Edge-replacing ring oscillator with band capacitors
* ==============================================================================

.subckt vco_ring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vdd vss

* starving bias
* The pmos starvers take vpb from a replica of one stage's nmos starvers, so both halves carry one current.
Nnbd ibias ibias vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ diode for ibias; bias starvers run at 2/4 of it
Nnrs vpb ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ replica of a bias starver
Nnrv vpb vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ replica of a tuning starver
Nprd vpb vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Cwib ibias vss {cwire}
Cwvpb vpb vss {cwire}

* ref conditioner: an inverter, then a copy of a starved stage, so refc has fb's slew and load
Ncip refi ref vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ncin refi ref vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cwci_refi refi vss {cwire}
Npcs cp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Npc refc refi cp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switches strong against the starvers, so the starvers set the edge
Nnc refc refi cn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nncs cn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver: ibias x 2/4, where trim acts
Nncv cn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver on vctrl, in parallel: a light share
Cwc_cp cp vss {cwire}
Cwc_cn cn vss {cwire}
Cwc_refc refc vss {cwire}

* band capacitors on refc (in while the bit is low)
* Each capacitor plus its net's wire load (cwire) steps 1:2:4:8 in units of 0.219 fF, so the bits stay
* binary: with plain 1:2:4:8 capacitors the wire load made bit 3 worth 6.1 units of bit 0 and the 7 -> 8
* step a fifth of its neighbours. Switch fins go with their capacitor.
Npcb0 cc0 b0 refc vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ccb0 cc0 vss {0.069e-15*c_spread}
Cwc_cc0 cc0 vss {cwire}
Npcb1 cc1 b1 refc vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ccb1 cc1 vss {0.287e-15*c_spread}
Cwc_cc1 cc1 vss {cwire}
Npcb2 cc2 b2 refc vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ccb2 cc2 vss {0.725e-15*c_spread}
Cwc_cc2 cc2 vss {cwire}
Npcb3 cc3 b3 refc vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Ccb3 cc3 vss {1.6e-15*c_spread} $ all four: band 0 at VL 9 % below 3.5 GHz at ff 105 C
Cwc_cc3 cc3 vss {cwire}
Ccf refc vss {0.6e-15*c_spread} $ fixed load: band 15 at VH 12 % above 4.5 GHz at ss -40 C

* mux: n1 = not(refc.sel), n2 = not(fb.selb), mx = not(n1.n2)
* No consensus term refc.fb: sel and selb overlap at each change, which keeps the mux hazard-free. A
* consensus gate toggles with fb only while refc is high, and moved the ring period by 1.4 ps between
* the two halves of a reference period (a -32.6 dBc spur at N = 14, tt).
Nm1p0 n1 refc vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm1p1 n1 sel vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm1n0 m1x0 sel vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm1n1 n1 refc m1x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cwm1_m1x0 m1x0 vss {cwire}
Cwm1_n1 n1 vss {cwire}
Nm2p0 n2 fb vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm2p1 n2 selb vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm2n0 m2x0 selb vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm2n1 n2 fb m2x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cwm2_m2x0 m2x0 vss {cwire}
Cwm2_n2 n2 vss {cwire}
Nm4p0 mx n1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm4p1 mx n2 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm4n1 m4x1 n2 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm4n2 mx n1 m4x1 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cwm4_m4x1 m4x1 vss {cwire}
Cwm4_mx mx vss {cwire}

* dummy NAND inputs: fb and refc carry equal loads whatever the other's level
Nm3p0 n3f fb vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm3p1 n3f vdd vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm3n0 m3x0 vdd vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm3n1 n3f fb m3x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cwm3_m3x0 m3x0 vss {cwire}
Cwm3_n3f n3f vss {cwire}
Nm5p0 n3r refc vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm5p1 n3r vdd vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm5n0 m5x0 vdd vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nm5n1 n3r refc m5x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cwm5_m5x0 m5x0 vss {cwire}
Cwm5_n3r n3r vss {cwire}

* starved stage a: mx -> s1
Npas ap vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Npa s1 mx ap vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nna s1 mx an vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnas an ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nnav an vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwa_ap ap vss {cwire}
Cwa_an an vss {cwire}
Cwa_s1 s1 vss {cwire}
Npab0 ac0 b0 s1 vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cab0 ac0 vss {0.069e-15*c_spread}
Cwa_ac0 ac0 vss {cwire}
Npab1 ac1 b1 s1 vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cab1 ac1 vss {0.287e-15*c_spread}
Cwa_ac1 ac1 vss {cwire}
Npab2 ac2 b2 s1 vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cab2 ac2 vss {0.725e-15*c_spread}
Cwa_ac2 ac2 vss {cwire}
Npab3 ac3 b3 s1 vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cab3 ac3 vss {1.6e-15*c_spread}
Cwa_ac3 ac3 vss {cwire}
Caf s1 vss {0.6e-15*c_spread}

* starved stage b: s1 -> s2
Npbs bp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Npb s2 s1 bp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnb s2 s1 bn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnbs bn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nnbv bn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwb_bp bp vss {cwire}
Cwb_bn bn vss {cwire}
Cwb_s2 s2 vss {cwire}
Npbb0 bc0 b0 s2 vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cbb0 bc0 vss {0.069e-15*c_spread}
Cwb_bc0 bc0 vss {cwire}
Npbb1 bc1 b1 s2 vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cbb1 bc1 vss {0.287e-15*c_spread}
Cwb_bc1 bc1 vss {cwire}
Npbb2 bc2 b2 s2 vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cbb2 bc2 vss {0.725e-15*c_spread}
Cwb_bc2 bc2 vss {cwire}
Npbb3 bc3 b3 s2 vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cbb3 bc3 vss {1.6e-15*c_spread}
Cwb_bc3 bc3 vss {cwire}
Cbf s2 vss {0.6e-15*c_spread}

* starved stage d: s2 -> fb
Npds dp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Npd fb s2 dp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnd fb s2 dn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnds dn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nndv dn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwd_dp dp vss {cwire}
Cwd_dn dn vss {cwire}
Cwd_fb fb vss {cwire}
Npdb0 dc0 b0 fb vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cdb0 dc0 vss {0.069e-15*c_spread}
Cwd_dc0 dc0 vss {cwire}
Npdb1 dc1 b1 fb vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cdb1 dc1 vss {0.287e-15*c_spread}
Cwd_dc1 dc1 vss {cwire}
Npdb2 dc2 b2 fb vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cdb2 dc2 vss {0.725e-15*c_spread}
Cwd_dc2 dc2 vss {cwire}
Npdb3 dc3 b3 fb vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cdb3 dc3 vss {1.6e-15*c_spread}
Cwd_dc3 dc3 vss {cwire}
Cdf fb vss {0.6e-15*c_spread}

* ck_ring tap from s1; s2 carries an equal dummy so the stage loads stay balanced
Nk1p k1 s1 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nk1n k1 s1 vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwk1_k1 k1 vss {cwire}
Nk2p ck_ring k1 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ drives the corrector's input
Nk2n ck_ring k1 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Cwk2_ck_ring ck_ring vss {cwire}
Nkdp kd s2 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nkdn kd s2 vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cwkd_kd kd vss {cwire}

.ends vco_ring
