* ==============================================================================
* outbuf.sp             Output buffer driving ck_out at 30 fF
* ==============================================================================

.subckt outbuf in out vdd vss

* taper 3.3 from one fin
* Five stages keep the loop negative: Inv3 to the detector's input is five inversions.
Np1  o1   in   vdd  vdd  pmos_lvt  nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}    $ one fin: the lightest load on Inv3, whose edges set the range
Nn1  o1   in   vss  vss  nmos_lvt  nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Np2  o2   o1   vdd  vdd  pmos_lvt  nfin=3    delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nn2  o2   o1   vss  vss  nmos_lvt  nfin=3    delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Np3  o3   o2   vdd  vdd  pmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Nn3  o3   o2   vss  vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Np4  o4   o3   vdd  vdd  pmos_lvt  nfin=33   delvtrand={mc*agauss(0,vt_sigma/sqrt(33),1)}
Nn4  o4   o3   vss  vss  nmos_lvt  nfin=33   delvtrand={mc*agauss(0,vt_sigma/sqrt(33),1)}
Np5  out  o4   vdd  vdd  pmos_lvt  nfin=110  delvtrand={mc*agauss(0,vt_sigma/sqrt(110),1)}  $ 110 fins: 30 fF is 2.3 times its input; fast edges keep the detector's threshold error small
Nn5  out  o4   vss  vss  nmos_lvt  nfin=110  delvtrand={mc*agauss(0,vt_sigma/sqrt(110),1)}

* wire loads
Cw1  o1   vss  {cwire}
Cw2  o2   vss  {cwire}
Cw3  o3   vss  {cwire}
Cw4  o4   vss  {cwire}
Cw5  out  vss  {cwire}

.ends outbuf
