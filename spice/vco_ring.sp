* vco_ring: edge-replacing ring oscillator of the MDLL.
* ref conditioner (a plain inverter, then a copy of the starved stage) -> refc; NAND mux
* mx = refc.sel + fb.selb, hazard-free because the divider's sel and selb overlap at each change (both high
* as the window opens and as it closes); three current-starved inverters mx -> s1 -> s2 -> fb; fb returns
* to the mux.
* sel = 1 injects refc, selb = 1 passes fb (the divider overlaps them at each change); sel = 0, selb = 1:
* free-running (mux non-inverting, three inversions).
* Frequency rises with vctrl (a parallel starver in each stage), with the band code b3..b0 (binary
* capacitors switched out by pmos switches as the code rises) and with ibias (the bias's trimmed current into
* the nmos diode vnb). The pmos starvers take vpb from a replica of the nmos starvers (both halves equal).
* Ports: ref (reference, CMOS), sel selb (select from the divider), vctrl (control, window 0.30..0.60 vdd),
*   ibias (current in, from the bias block's pmos mirror), b0..b3 (band, 1 = vdd, f rises with the code),
*   fb (ring output to the mux and the divider), refc (conditioned ref, to the divider's ref gate),
*   ck_ring (buffered copy of s1 for the duty-cycle corrector).
.subckt vco_ring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vdd vss
* starving bias: ibias into the nmos diode on the ibias port; a replica (bias starver + tuning starver) sets the pmos diode
Nnbd ibias ibias vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ diode for ibias; bias starvers run at ns/nd of it
Nnrs vpb ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ replica of a stage's bias starver
Nnrv vpb vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ replica of a stage's tuning starver
Nprd vpb vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos diode: vpb for the pmos starvers
Cwib ibias vss {cwire}
Cwvpb vpb vss {cwire}
* ref conditioner: inverter then a starved stage: non-inverting, refc has fb's slew and load
Ncip refi ref vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ conditioner input inverter
Ncin refi ref vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ conditioner input inverter
Cwci_refi refi vss {cwire}
* starved stage c: refi -> refc
Npcs cp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver, mirrors the nmos starving current (vpb)
Npc refc refi cp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch, strong against the starving current so the starver sets the edge
Nnc refc refi cn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch, as the pmos
Nncs cn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver: ibias x ns/nd (trim acts here)
Nncv cn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver on vctrl, in parallel: a light share of the current
Npcb0 cc0 b0 refc vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0, 1 fins with 1 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b0 = 0
Ccb0 cc0 vss {0.25e-15*c_spread} $ band cap 1 units
Npcb1 cc1 b1 refc vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1, 2 fins with 2 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b1 = 0
Ccb1 cc1 vss {0.5e-15*c_spread} $ band cap 2 units
Npcb2 cc2 b2 refc vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2, 4 fins with 4 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b2 = 0
Ccb2 cc2 vss {1e-15*c_spread} $ band cap 4 units
Npcb3 cc3 b3 refc vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3, 8 fins with 8 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b3 = 0
Ccb3 cc3 vss {2e-15*c_spread} $ band cap 8 units
Ccf refc vss {0.3e-15*c_spread} $ fixed load: sets the top band below the ss/ff spread
Cwc_cp cp vss {cwire}
Cwc_cn cn vss {cwire}
Cwc_refc refc vss {cwire}
Cwc_cc0 cc0 vss {cwire}
Cwc_cc1 cc1 vss {cwire}
Cwc_cc2 cc2 vss {cwire}
Cwc_cc3 cc3 vss {cwire}
* mux: n1 = not(refc.sel)
Nm1p0 n1 refc vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-up
Nm1p1 n1 sel vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-up
Nm1n0 m1x0 sel vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-down stack
Cwm1_m1x0 m1x0 vss {cwire}
Nm1n1 n1 refc m1x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-down stack
Cwm1_n1 n1 vss {cwire}
* mux: n2 = not(fb.selb)
Nm2p0 n2 fb vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-up
Nm2p1 n2 selb vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-up
Nm2n0 m2x0 selb vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-down stack
Cwm2_m2x0 m2x0 vss {cwire}
Nm2n1 n2 fb m2x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-down stack
Cwm2_n2 n2 vss {cwire}
* No consensus term refc.fb: the divider's sel and selb overlap (both high at each change), which keeps the
* mux hazard-free (finding R8). A consensus NAND toggles with fb only while refc is high, i.e. for half of
* every reference period, and that moved the ring period by 1.4 ps between the two halves: a -32.6 dBc
* reference spur in the tt loop at N = 14 (-53.0 dBc without it; design notes).
* fb and refc each drive a dummy NAND2 input with its other input tied on, so their loads stay equal and
* do not depend on each other's level
Nm3p0 n3f fb vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy load on fb
Nm3p1 n3f vdd vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy, off
Nm3n0 m3x0 vdd vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy, on
Nm3n1 n3f fb m3x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy load on fb
Cwm3_m3x0 m3x0 vss {cwire}
Cwm3_n3f n3f vss {cwire}
Nm5p0 n3r refc vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy load on refc
Nm5p1 n3r vdd vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy, off
Nm5n0 m5x0 vdd vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy, on
Nm5n1 n3r refc m5x0 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ dummy load on refc
Cwm5_m5x0 m5x0 vss {cwire}
Cwm5_n3r n3r vss {cwire}
* mux output: mx = not(n1.n2)
Nm4p0 mx n1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-up
Nm4p1 mx n2 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-up
Nm4n1 m4x1 n2 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-down stack
Cwm4_m4x1 m4x1 vss {cwire}
Nm4n2 mx n1 m4x1 vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ NAND pull-down stack
Cwm4_mx mx vss {cwire}
* starved stage a: mx -> s1
Npas ap vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npa s1 mx ap vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch
Nna s1 mx an vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch
Nnas an ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nnav an vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npab0 ac0 b0 s1 vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0
Cab0 ac0 vss {0.25e-15*c_spread}
Npab1 ac1 b1 s1 vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1
Cab1 ac1 vss {0.5e-15*c_spread}
Npab2 ac2 b2 s1 vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2
Cab2 ac2 vss {1e-15*c_spread}
Npab3 ac3 b3 s1 vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3
Cab3 ac3 vss {2e-15*c_spread}
Caf s1 vss {0.3e-15*c_spread}
Cwa_ap ap vss {cwire}
Cwa_an an vss {cwire}
Cwa_s1 s1 vss {cwire}
Cwa_ac0 ac0 vss {cwire}
Cwa_ac1 ac1 vss {cwire}
Cwa_ac2 ac2 vss {cwire}
Cwa_ac3 ac3 vss {cwire}
* starved stage b: s1 -> s2
Npbs bp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npb s2 s1 bp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch
Nnb s2 s1 bn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch
Nnbs bn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nnbv bn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npbb0 bc0 b0 s2 vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0
Cbb0 bc0 vss {0.25e-15*c_spread}
Npbb1 bc1 b1 s2 vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1
Cbb1 bc1 vss {0.5e-15*c_spread}
Npbb2 bc2 b2 s2 vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2
Cbb2 bc2 vss {1e-15*c_spread}
Npbb3 bc3 b3 s2 vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3
Cbb3 bc3 vss {2e-15*c_spread}
Cbf s2 vss {0.3e-15*c_spread}
Cwb_bp bp vss {cwire}
Cwb_bn bn vss {cwire}
Cwb_s2 s2 vss {cwire}
Cwb_bc0 bc0 vss {cwire}
Cwb_bc1 bc1 vss {cwire}
Cwb_bc2 bc2 vss {cwire}
Cwb_bc3 bc3 vss {cwire}
* starved stage d: s2 -> fb
Npds dp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npd fb s2 dp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch
Nnd fb s2 dn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switch
Nnds dn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nndv dn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npdb0 dc0 b0 fb vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0
Cdb0 dc0 vss {0.25e-15*c_spread}
Npdb1 dc1 b1 fb vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1
Cdb1 dc1 vss {0.5e-15*c_spread}
Npdb2 dc2 b2 fb vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2
Cdb2 dc2 vss {1e-15*c_spread}
Npdb3 dc3 b3 fb vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3
Cdb3 dc3 vss {2e-15*c_spread}
Cdf fb vss {0.3e-15*c_spread}
Cwd_dp dp vss {cwire}
Cwd_dn dn vss {cwire}
Cwd_fb fb vss {cwire}
Cwd_dc0 dc0 vss {cwire}
Cwd_dc1 dc1 vss {cwire}
Cwd_dc2 dc2 vss {cwire}
Cwd_dc3 dc3 vss {cwire}
* ck_ring: buffered from s1; s2 carries an equal dummy input so the three stage loads stay balanced
Nk1p k1 s1 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tap buffer input, 1 fin: light on s1
Nk1n k1 s1 vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tap buffer input, 1 fin: light on s1
Cwk1_k1 k1 vss {cwire}
Nk2p ck_ring k1 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ drives the corrector's input (a few fins)
Nk2n ck_ring k1 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ drives the corrector's input (a few fins)
Cwk2_ck_ring ck_ring vss {cwire}
Nkdp kd s2 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ dummy tap on s2, equal to the tap on s1
Nkdn kd s2 vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ dummy tap on s2, equal to the tap on s1
Cwkd_kd kd vss {cwire}
.ends vco_ring
