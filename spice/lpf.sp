* Loop filter: R in series with C1, and C2, each from vctrl to vss (second-order passive filter).
* MDLL mode (inj_en = 1): a transmission gate shorts R, since injection clears the accumulated phase every
* reference cycle and only the charge left on C1 + C2 corrects the ring period (G_C = N*I_cp*K_T/C_tot).
* PLL mode (inj_en = 0): the gate opens and R gives the type-II zero.
* vc_hold = 1 ties vctrl to vmid (the window comparator's mid tap) through a T-switch: S1 from vctrl to the
* midpoint t, S2 from t to vmid, and S3 holding t at vmid while S1 and S2 are off. Off, S1's devices sit
* at gate-source -0.3 V or less, far below threshold: their leakage into vctrl is in the pA range.
* Since the midpoint is tied to vmid, the node S2 leads to, S2 and S3 both join t to vmid; S1 alone isolates.
* Values from the loop design (luarin.loopdesign at K_VCO/f 0.69-0.73 /V, the ring bench at vmid, every corner):
.subckt lpf vctrl vc_hold inj_en vmid vdd vss
R1 vctrl rz {50k*r_spread} $ PLL mode: zero for 53-59 deg of margin at a 10-17 MHz crossover, I_cp/6
C1 rz vss {0.777p*c_spread} $ C_tot = 0.84 pF: g_c 0.33-0.36 at tt with 0.6 pF (loop bench), about 0.26 here
C2 vctrl vss {63f*c_spread} $ C_tot/C2 = 13.3, the margin's peak near the crossover
* control inverters, minimum size
Nijp injb inj_en vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ inj_en inverter, minimum size: injb is static in each mode
Nijn injb inj_en vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nhdp holdb vc_hold vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ vc_hold inverter, minimum size
Nhdn holdb vc_hold vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
* R bypass, closed while inj_en = 1: 16 fins each side, about 0.5 kOhm (a quarter of the 4-fin gate's 1.7-2.5 kOhm
* measured at tt over 0.2-0.45 V). The pump's charge reaches C1 through
* it, and R_bypass x C_tot / T_ref sets a one-cycle kick of the ring beside the lasting correction. Loop g_p
* at tt, N = 14: 0.61 at 4 fins, 0.49 at 16, 0.43 with no kick at all (design notes, runs L1-d0, -b16, -d1).
Nbyn vctrl inj_en rz vss nmos_lvt nfin=16 delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)} $ R bypass, n side
Nbyp vctrl injb rz vdd pmos_lvt nfin=16 delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)} $ R bypass, p side
* T-switch for vc_hold: preset only, so minimum size (2 fins: 330 fF settles in tens of ns through the ladder)
Ns1n vctrl vc_hold t vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ S1, n side
Ns1p vctrl holdb t vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ S1, p side
Ns2n t vc_hold vmid vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ S2, n side
Ns2p t holdb vmid vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ S2, p side
Ns3n t holdb vmid vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ S3: holds t at vmid while off, minimum size
Ns3p t vc_hold vmid vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ S3, p side
* wire load on every net this block drives
Cw1 rz vss {cwire}
Cw2 injb vss {cwire}
Cw3 holdb vss {cwire}
Cw4 t vss {cwire}
Cw5 vctrl vss {cwire}
.ends lpf
