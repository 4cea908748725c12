* ==============================================================================
* lpf.sp                Second-order passive loop filter with vctrl preset
* ==============================================================================

.subckt lpf vctrl vc_hold inj_en vmid vdd vss

* R, C1, C2
* Values come from luarin.loopdesign at K_VCO/f 0.69-0.73 /V (ring bench at vmid, every corner, before the
* ring's scaling; 0.63-1.02 /V since, where the MDLL mode's g_c reads 0.22-0.31 in the loop bench).
R1   vctrl  rz   {50k*r_spread}     $ PLL mode: zero for 52-59 deg of margin at a 10-13 MHz crossover, I_cp/7.5
C1   rz     vss  {0.777p*c_spread}  $ C_tot = 0.84 pF: g_c 0.33-0.36 at tt with 0.6 pF (loop bench), about 0.26 here
C2   vctrl  vss  {63f*c_spread}     $ C_tot/C2 = 13.3, the margin's peak near the crossover

* control inverters
Nijp  injb   inj_en   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ inj_en inverter, minimum size: injb is static in each mode
Nijn  injb   inj_en   vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nhdp  holdb  vc_hold  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ vc_hold inverter, minimum size
Nhdn  holdb  vc_hold  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}

* R bypass, closed while inj_en = 1
* Injection clears the accumulated phase every reference cycle, so in MDLL mode only the charge on C1 + C2
* corrects the ring period. The pump's charge reaches C1 through the bypass, and R_bypass x C_tot / T_ref
* adds a one-cycle kick. 16 fins a side (about 0.5 kOhm) cut g_p at tt, N = 14 from 0.61 at 4 fins to 0.49,
* against 0.43 with no kick at all.
Nbyn  vctrl  inj_en  rz   vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ R bypass, n side
Nbyp  vctrl  injb    rz   vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ R bypass, p side

* T-switch for vc_hold
* S1 joins vctrl to the midpoint t, S2 joins t to vmid, and S3 holds t at vmid while both are off, so S1
* alone isolates vctrl. Off, S1 sits at -0.3 V of gate-source or less and leaks pA into vctrl. It presets
* only, so 2 fins serve (330 fF settles in tens of ns through the ladder).
Ns1n  vctrl  vc_hold  t     vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ S1, n side
Ns1p  vctrl  holdb    t     vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ S1, p side
Ns2n  t      vc_hold  vmid  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ S2, n side
Ns2p  t      holdb    vmid  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ S2, p side
Ns3n  t      holdb    vmid  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ S3: holds t at vmid while off, minimum size
Ns3p  t      vc_hold  vmid  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ S3, p side

* wire loads
Cw1  rz     vss  {cwire}
Cw2  injb   vss  {cwire}
Cw3  holdb  vss  {cwire}
Cw4  t      vss  {cwire}
Cw5  vctrl  vss  {cwire}

.ends lpf
