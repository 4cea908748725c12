* dcc_cor -- duty-cycle corrector (the specification, section The product): the starved-inverter corrector of
* Razavi, "Fifty Applications of the CMOS Inverter, Part 5" (IEEE Solid-State Circuits Magazine, Summer 2025),
* carried from 28 nm / 0.95 V to ASAP7 low-threshold FinFETs at 0.7 V.
*   in     clock from the ring (ck_ring)
*   vcont  control from dcc_det; raising vcont lowers the duty at out (Inv3's output)
*   out    corrected clock to outbuf
* Inv1 (starved) -> Inv2 (plain) -> Inv3 (starved). In a starved stage vcont drives the bottom nmos and the top
* pmos: a higher vcont speeds the stage's falling edge and slows its rising one, so Inv1 lengthens n1's low
* time, Inv2 turns that into a longer high time at n2, and Inv3 lengthens out's low time again: out's duty
* falls by about 2*(t_rise - t_fall)/T. Across each starving device sits a weak always-on stack (M5 over the
* pmos, M6 over the nmos) that keeps the stage switching when vcont sits at a rail; a stage pushed past
* switching sticks at the level that makes the detector pull vcont back.
* At 0.7 V the two starving gates share one vcont, so near mid-rail both run close to threshold: the switching
* devices and starving devices are wider than a 0.95 V design needs (4 fins, pmos 6), and the keep-alive
* stacks carry the baseline current that lets the slow corner (ss, 105 C, 0.665 V) still switch at 4.5 GHz.
.subckt dcc_cor in vcont out vdd vss
* ---- Inv1, starved ----
Np1s t1 vcont vdd vdd pmos_lvt nfin=6 delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)} $ starving pmos: 6 fins against the nmos's 4, the pmos being the weaker
Np1 n1 in t1 vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switching pmos: 4 fins, little drop beside the starving device
Nn1 n1 in b1 vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switching nmos: 4 fins
Nn1s b1 vcont vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ starving nmos: 4 fins
Np5a t1 vss k1 vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M5: always-on 1-fin pair in series, baseline pull-up when vcont is high
Np5b k1 vss vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M5, second of the pair (a single fin cut the ff range to half)
Nn6a b1 vdd j1 vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M6: always-on 1-fin pair in series, baseline pull-down when vcont is low
Nn6b j1 vdd vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M6, second of the pair
* ---- Inv2, plain ----
Np2 n2 n1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ plain inverter: squares up n1's slow starved edges
Nn2 n2 n1 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ plain inverter nmos
* ---- Inv3, starved (a copy of Inv1) ----
Np3s t3 vcont vdd vdd pmos_lvt nfin=6 delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)} $ starving pmos, as Np1s
Np3 out n2 t3 vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switching pmos, as Np1
Nn3 out n2 b3 vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ switching nmos, as Nn1
Nn3s b3 vcont vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ starving nmos, as Nn1s
Np7a t3 vss k3 vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M5 of Inv3, as Np5a
Np7b k3 vss vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M5 of Inv3, second of the pair
Nn8a b3 vdd j3 vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M6 of Inv3, as Nn6a
Nn8b j3 vdd vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ M6 of Inv3, second of the pair
* ---- load of the starved outputs: sets the range ----
* A starved stage moves one edge by about C*vdd/2*(1/I_weak - 1/I_strong). 2 fF (x c_spread) gives about
* +-40 ps at ff_m40c, 3.5 GHz, over vcont 0.275...0.475 V (row: +-32 ps); 3 fF stopped ss at 4.5 GHz.
Cl1 n1 vss {2f*c_spread} $ Inv1's load
Cl3 out vss {2f*c_spread} $ Inv3's load
* ---- wire load on every driven net ----
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 out vss {cwire}
Cw4 t1 vss {cwire}
Cw5 b1 vss {cwire}
Cw6 t3 vss {cwire}
Cw7 b3 vss {cwire}
Cw8 k1 vss {cwire}
Cw9 j1 vss {cwire}
Cw10 k3 vss {cwire}
Cw11 j3 vss {cwire}
.ends dcc_cor
