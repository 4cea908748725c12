* outbuf -- output buffer: tapered inverter chain driving ck_out (30 fF, the ADC's sampling switches).
*   in   corrected clock from dcc_cor (Inv3's output)
*   out  ck_out
* Five inverters, fins 1 : 3 : 9 : 27 : 81 (taper 3; one fin pair loads about 0.12 fF, so the last stage sees
* 30 fF / (81 x 0.12 fF) = 3 too). Inversion count from Inv3's output to the detector's input (ck_out): 5, odd,
* as the DCC sign rule (finding R9) requires for the detector as built (I1 discharges vcont while ck is high).
* ck_out is therefore the complement of Inv3's output.
.subckt outbuf in out vdd vss
Np1 o1 in vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ stage 1: one fin, the lightest load on Inv3 (its edges set the corrector's range)
Nn1 o1 in vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ stage 1 nmos
Np2 o2 o1 vdd vdd pmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ stage 2: taper 3
Nn2 o2 o1 vss vss nmos_lvt nfin=3 delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)} $ stage 2 nmos
Np3 o3 o2 vdd vdd pmos_lvt nfin=9 delvtrand={mc*agauss(0,vt_sigma/sqrt(9),1)} $ stage 3: taper 3
Nn3 o3 o2 vss vss nmos_lvt nfin=9 delvtrand={mc*agauss(0,vt_sigma/sqrt(9),1)} $ stage 3 nmos
Np4 o4 o3 vdd vdd pmos_lvt nfin=27 delvtrand={mc*agauss(0,vt_sigma/sqrt(27),1)} $ stage 4: taper 3
Nn4 o4 o3 vss vss nmos_lvt nfin=27 delvtrand={mc*agauss(0,vt_sigma/sqrt(27),1)} $ stage 4 nmos
Np5 out o4 vdd vdd pmos_lvt nfin=81 delvtrand={mc*agauss(0,vt_sigma/sqrt(81),1)} $ stage 5: 81 fins = 9.7 fF input, fanout 3 into 30 fF; 10-90 % edges 16 ps at tt (row 20 ps)
Nn5 out o4 vss vss nmos_lvt nfin=81 delvtrand={mc*agauss(0,vt_sigma/sqrt(81),1)} $ stage 5 nmos
Cw1 o1 vss {cwire}
Cw2 o2 vss {cwire}
Cw3 o3 vss {cwire}
Cw4 o4 vss {cwire}
Cw5 out vss {cwire}
.ends outbuf
