* ==============================================================================
* vco_ring.sp           edge-replacing ring oscillator of the MDLL
* ==============================================================================
*   ref         reference, CMOS
*   sel selb    select from the divider: sel = 1 passes refc, selb = 1 passes fb; both high at each change
*   vctrl       control, window 0.30..0.60 vdd; f rises with it
*   ibias       starving current in, from the bias block's pmos mirror
*   b0..b3      band, 1 = vdd; f rises with the code
*   fb          ring output, to the mux and the divider
*   refc        conditioned ref, to the divider's ref gate
*   ck_ring     buffered copy of r1, to the duty-cycle corrector
* Ring: AOI22 mux mx = not(refc.sel + fb.selb), then three starved inverters, each followed by a plain
* (restoring) inverter: seven inversions. The restoring inverters give every starved stage a sharp input, so
* each starved node finishes its ramp well inside the half period and the ring keeps no memory of how long
* the mux output was held before an injected edge (finding L1, design notes).
* mx is inverted against the old NAND-NAND mux: it is low, not high, as a select window closes.
.subckt vco_ring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vdd vss

* ------------------------------------------------------------------------------
* starving bias
* ------------------------------------------------------------------------------
Nnbd ibias ibias vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ diode for ibias; bias starvers run at ns/nd of it
Nnrs vpb ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ replica of a stage's bias starver
Nnrv vpb vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ replica of a stage's tuning starver
Nprd vpb vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos diode: vpb for the pmos starvers
Cwib ibias vss {cwire}
Cwvpb vpb vss {cwire}

* ------------------------------------------------------------------------------
* ref conditioner: copies of the last starved stage and its restoring inverter
* ------------------------------------------------------------------------------
* refc reaches the mux and the divider with fb's edge and load
Npcs cp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npc rcs ref cp vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nnc rcs ref cn vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nncs cn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nncv cn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npcb0 cc0 b0 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0, 1 fins with 1 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b0 = 0
Ccb0 rcs cc0 {0.25e-15*c_spread} $ band cap 1 units
Npcb1 cc1 b1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1, 2 fins with 2 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b1 = 0
Ccb1 rcs cc1 {0.5e-15*c_spread} $ band cap 2 units
Npcb2 cc2 b2 vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2, 4 fins with 4 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b2 = 0
Ccb2 rcs cc2 {1e-15*c_spread} $ band cap 4 units
Npcb3 cc3 b3 vdd vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3, 8 fins with 8 cap units: binary with its cap, so switch parasitics stay binary too; cap in while b3 = 0
Ccb3 rcs cc3 {2e-15*c_spread} $ band cap 8 units
Ccf rcs vss {0.3e-15*c_spread} $ fixed load: sets the top band below the ss/ff spread
Npci refc rcs vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ copy of the restoring inverter d
Nnci refc rcs vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ copy of the restoring inverter d
Cwc_cp cp vss {cwire}
Cwc_cn cn vss {cwire}
Cwc_rcs rcs vss {cwire}
Cwc_refc refc vss {cwire}
Cwc_cc0 cc0 vss {cwire}
Cwc_cc1 cc1 vss {cwire}
Cwc_cc2 cc2 vss {cwire}
Cwc_cc3 cc3 vss {cwire}

* ------------------------------------------------------------------------------
* mux: mx = not(refc.sel + fb.selb)
* ------------------------------------------------------------------------------
* No consensus term refc.fb: the divider's sel and selb overlap (both high at each change), which keeps the
* mux hazard-free (finding R8). A consensus term toggles with fb only while refc is high, and that moved the
* ring period by 1.4 ps between the two halves of the reference period (a -32.6 dBc reference spur).
Nmp0 mxp refc vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ 3 fins: the mux is fixed delay in every half period
Nmp1 mxp sel vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nmp2 mx fb mxp vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nmp3 mx selb mxp vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nmn0 mx refc mx0 vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ refc and fb each at the top of their stack: equal paths
Nmn1 mx0 sel vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nmn2 mx fb mx1 vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nmn3 mx1 selb vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Cwm_mxp mxp vss {cwire}
Cwm_mx0 mx0 vss {cwire}
Cwm_mx1 mx1 vss {cwire}
Cwm_mx mx vss {cwire}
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

* ------------------------------------------------------------------------------
* starved stage a: mx -> s1, restoring inverter s1 -> r1
* ------------------------------------------------------------------------------
* Band capacitors hang from the stage node to a bottom plate that a pmos switch ties to vdd (cap in while
* b = 0). A switch in series with the top plate passed the stage's low level only down to its threshold, and
* the plate then crept down below threshold for the rest of the low phase: the plate's level at the next
* edge depended on how long the stage had been low, and that was most of the ring's memory.
Npas ap vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npa s1 mx ap vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch: sharp input, 3 fins carry the starving current
Nna s1 mx an vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nnas an ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nnav an vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npab0 ac0 b0 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0
Cab0 s1 ac0 {0.25e-15*c_spread}
Npab1 ac1 b1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1
Cab1 s1 ac1 {0.5e-15*c_spread}
Npab2 ac2 b2 vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2
Cab2 s1 ac2 {1e-15*c_spread}
Npab3 ac3 b3 vdd vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3
Cab3 s1 ac3 {2e-15*c_spread}
Caf s1 vss {0.3e-15*c_spread}
Npai r1 s1 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ restoring inverter: 3 fins hold the top band at ss
Nnai r1 s1 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ restoring inverter
Cwa_ap ap vss {cwire}
Cwa_an an vss {cwire}
Cwa_s1 s1 vss {cwire}
Cwa_r1 r1 vss {cwire}
Cwa_ac0 ac0 vss {cwire}
Cwa_ac1 ac1 vss {cwire}
Cwa_ac2 ac2 vss {cwire}
Cwa_ac3 ac3 vss {cwire}

* ------------------------------------------------------------------------------
* starved stage b: r1 -> s2, restoring inverter s2 -> r2
* ------------------------------------------------------------------------------
Npbs bp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npb s2 r1 bp vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nnb s2 r1 bn vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nnbs bn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nnbv bn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npbb0 bc0 b0 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0
Cbb0 s2 bc0 {0.25e-15*c_spread}
Npbb1 bc1 b1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1
Cbb1 s2 bc1 {0.5e-15*c_spread}
Npbb2 bc2 b2 vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2
Cbb2 s2 bc2 {1e-15*c_spread}
Npbb3 bc3 b3 vdd vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3
Cbb3 s2 bc3 {2e-15*c_spread}
Cbf s2 vss {0.3e-15*c_spread}
Npbi r2 s2 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ restoring inverter
Nnbi r2 s2 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ restoring inverter
Cwb_bp bp vss {cwire}
Cwb_bn bn vss {cwire}
Cwb_s2 s2 vss {cwire}
Cwb_r2 r2 vss {cwire}
Cwb_bc0 bc0 vss {cwire}
Cwb_bc1 bc1 vss {cwire}
Cwb_bc2 bc2 vss {cwire}
Cwb_bc3 bc3 vss {cwire}

* ------------------------------------------------------------------------------
* starved stage d: r2 -> s3, restoring inverter s3 -> fb
* ------------------------------------------------------------------------------
Npds dp vpb vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ pmos starver
Npd s3 r2 dp vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nnd s3 r2 dn vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ switch
Nnds dn ibias vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ bias starver
Nndv dn vctrl vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tuning starver
Npdb0 dc0 b0 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ band switch b0
Cdb0 s3 dc0 {0.25e-15*c_spread}
Npdb1 dc1 b1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ band switch b1
Cdb1 s3 dc1 {0.5e-15*c_spread}
Npdb2 dc2 b2 vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ band switch b2
Cdb2 s3 dc2 {1e-15*c_spread}
Npdb3 dc3 b3 vdd vdd pmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ band switch b3
Cdb3 s3 dc3 {2e-15*c_spread}
Cdf s3 vss {0.3e-15*c_spread}
Npdi fb s3 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ restoring inverter: drives the mux, its dummy and the divider
Nndi fb s3 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ restoring inverter
Cwd_dp dp vss {cwire}
Cwd_dn dn vss {cwire}
Cwd_s3 s3 vss {cwire}
Cwd_fb fb vss {cwire}
Cwd_dc0 dc0 vss {cwire}
Cwd_dc1 dc1 vss {cwire}
Cwd_dc2 dc2 vss {cwire}
Cwd_dc3 dc3 vss {cwire}

* ------------------------------------------------------------------------------
* ck_ring tap
* ------------------------------------------------------------------------------
* from r1; r2 carries an equal dummy input
Nk1p k1 r1 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tap buffer input, 1 fin: light on r1
Nk1n k1 r1 vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ tap buffer input, 1 fin: light on r1
Cwk1_k1 k1 vss {cwire}
Nk2p ck_ring k1 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ drives the corrector's input (a few fins)
Nk2n ck_ring k1 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ drives the corrector's input (a few fins)
Cwk2_ck_ring ck_ring vss {cwire}
Nkdp kd r2 vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ dummy tap on r2, equal to the tap on r1
Nkdn kd r2 vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ dummy tap on r2, equal to the tap on r1
Cwkd_kd kd vss {cwire}
.ends vco_ring
