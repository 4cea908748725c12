* ==============================================================================
* dcc_cor.sp            Starved-inverter duty-cycle corrector
* ==============================================================================
* After Razavi, "Fifty Applications of the CMOS Inverter, Part 5", IEEE Solid-State Circuits Magazine,
* Summer 2025, carried from 28 nm at 0.95 V to ASAP7 low-threshold FinFETs at 0.7 V.

.subckt dcc_cor in vcont out vdd vss

* Inv1, starved
* A higher vcont speeds each starved stage's falling edge and slows its rising one, so out's duty falls by
* about 2*(t_rise - t_fall)/T. The starving pair is slvt: with lvt both gates sat under threshold at mid-rail
* at ss, -40 C, 0.665 V, where the duty moved 1.3 %/mV at 4.5 GHz and ck_out stopped within 50 mV of the
* rest point. slvt: 0.43 %/mV, and a clock over 0.30-0.43 V for a 40 % input.
Np1s  t1   vcont  vdd  vdd  pmos_slvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ 6 fins against the nmos's 4: the weaker pmos
Np1   n1   in     t1   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ little drop beside the starving device
Nn1   n1   in     b1   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nn1s  b1   vcont  vss  vss  nmos_slvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* Inv1 keep-alive (M5, M6)
* Always-on pairs across the starving devices carry the baseline current and keep the stage switching with
* vcont at a rail at 3.5 GHz. At 4.5 GHz and ss, -40 C ck_out stops held low under 0.25-0.30 V and held high
* over 0.40-0.45 V, each the level that pumps vcont back. Stacks of 3 fins passed a clock at every vcont
* there but held a 40 % input under 45 % at ff, -40 C, 3.5 GHz; a single fin unstacked, under 49.5 %.
Np5a  t1   vss  k1   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np5b  k1   vss  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nn6a  b1   vdd  j1   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nn6b  j1   vdd  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}

* Inv2, plain
Np2  n2   n1   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ squares up n1's slow starved edges
Nn2  n2   n1   vss  vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}

* Inv3, starved, as Inv1
Np3s  t3   vcont  vdd  vdd  pmos_slvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Np3   out  n2     t3   vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nn3   out  n2     b3   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nn3s  b3   vcont  vss  vss  nmos_slvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* Inv3 keep-alive
Np7a  t3   vss  k3   vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np7b  k3   vss  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nn8a  b3   vdd  j3   vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nn8b  j3   vdd  vss  vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}

* range loads
* One edge moves by about C*vdd/2*(1/I_weak - 1/I_strong). 3 fF stopped ss at 4.5 GHz.
Cl1  n1   vss  {2f*c_spread}
Cl3  out  vss  {2f*c_spread}

* wire loads
Cw1   n1   vss  {cwire}
Cw2   n2   vss  {cwire}
Cw3   out  vss  {cwire}
Cw4   t1   vss  {cwire}
Cw5   b1   vss  {cwire}
Cw6   t3   vss  {cwire}
Cw7   b3   vss  {cwire}
Cw8   k1   vss  {cwire}
Cw9   j1   vss  {cwire}
Cw10  k3   vss  {cwire}
Cw11  j3   vss  {cwire}

.ends dcc_cor
