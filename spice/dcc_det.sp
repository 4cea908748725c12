* ==============================================================================
* dcc_det.sp            Duty detector: steered pump on C1
* ==============================================================================
* After Razavi, "Fifty Applications of the CMOS Inverter, Part 5", IEEE Solid-State Circuits Magazine,
* Summer 2025. vcont rests where T_high*I1 = T_low*I2, so the I1/I2 match sets the accuracy.

.subckt dcc_det ck ibdcc vcont vdd vss

* ibdcc diode stack
* Every mirror is a stack of 12 equal devices in series, a 12 times longer channel: 92 uA runs near
* Vgs = 0.42 V with drain headroom from vcont 0.27 to 0.43 V.
Ndd1  ibdcc  ibdcc  dd_1   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ 10 uA from the bias block; 10 fins
Ndd2  dd_1   ibdcc  dd_2   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd3  dd_2   ibdcc  dd_3   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd4  dd_3   ibdcc  dd_4   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd5  dd_4   ibdcc  dd_5   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd6  dd_5   ibdcc  dd_6   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd7  dd_6   ibdcc  dd_7   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd8  dd_7   ibdcc  dd_8   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd9  dd_8   ibdcc  dd_9   vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd10 dd_9   ibdcc  dd_10  vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd11 dd_10  ibdcc  dd_11  vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd12 dd_11  ibdcc  vss    vss  nmos_lvt  nfin=10   delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}

* I1, nmos stack
* The stacks' areas hold the nmos pair to 0.85 mV and the pmos pair to 0.60 mV of Vt mismatch,
* sigma(I1/I2) about 0.9 %. I1/I2 moves 1.000 to 1.013 over vcont 0.3 to 0.4 V.
Ni11  x1     ibdcc  i1_1   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}  $ 92 uA: 92 fins against the diode's 10
Ni12  i1_1   ibdcc  i1_2   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni13  i1_2   ibdcc  i1_3   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni14  i1_3   ibdcc  i1_4   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni15  i1_4   ibdcc  i1_5   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni16  i1_5   ibdcc  i1_6   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni17  i1_6   ibdcc  i1_7   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni18  i1_7   ibdcc  i1_8   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni19  i1_8   ibdcc  i1_9   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni110 i1_9   ibdcc  i1_10  vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni111 i1_10  ibdcc  i1_11  vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni112 i1_11  ibdcc  vss    vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}

* pmos diode feed, a copy of the I1 stack
Nn21  vbp    ibdcc  n2_1   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}  $ I1 and I2 rest on one nmos pair and one pmos pair
Nn22  n2_1   ibdcc  n2_2   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn23  n2_2   ibdcc  n2_3   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn24  n2_3   ibdcc  n2_4   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn25  n2_4   ibdcc  n2_5   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn26  n2_5   ibdcc  n2_6   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn27  n2_6   ibdcc  n2_7   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn28  n2_7   ibdcc  n2_8   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn29  n2_8   ibdcc  n2_9   vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn210 n2_9   ibdcc  n2_10  vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn211 n2_10  ibdcc  n2_11  vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn212 n2_11  ibdcc  vss    vss  nmos_lvt  nfin=92   delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}

* pmos diode stack
Npd1  vbp    vbp    pd_1   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}  $ 184 fins: low Vsg, so I2 keeps its drain headroom
Npd2  pd_1   vbp    pd_2   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd3  pd_2   vbp    pd_3   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd4  pd_3   vbp    pd_4   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd5  pd_4   vbp    pd_5   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd6  pd_5   vbp    pd_6   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd7  pd_6   vbp    pd_7   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd8  pd_7   vbp    pd_8   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd9  pd_8   vbp    pd_9   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd10 pd_9   vbp    pd_10  vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd11 pd_10  vbp    pd_11  vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd12 pd_11  vbp    vdd    vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}

* I2, pmos stack
Ni21  y2     vbp    i2_1   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}  $ 1:1 with the diode
Ni22  i2_1   vbp    i2_2   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni23  i2_2   vbp    i2_3   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni24  i2_3   vbp    i2_4   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni25  i2_4   vbp    i2_5   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni26  i2_5   vbp    i2_6   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni27  i2_6   vbp    i2_7   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni28  i2_7   vbp    i2_8   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni29  i2_8   vbp    i2_9   vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni210 i2_9   vbp    i2_10  vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni211 i2_10  vbp    i2_11  vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni212 i2_11  vbp    vdd    vdd  pmos_lvt  nfin=184  delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}

* clock phases
* Two shared inverters, then ckt through two inverters and ckb through a transmission gate and one inverter,
* so both phases cross together. An inverter delays one edge by its pull-up and the other by its pull-down;
* an even chain cancels that, and the one odd path pairs the gate's slow pass with the inverter's fast edge.
* Every stage is 4:3 pmos to nmos, whose switching point sits within 7 mV of vdd/2 at tt, ss and ff: a
* threshold off by dV moves the detected duty by 2*dV/(slew*T), 0.025 % a mV on ck_out's edges at 3.5 GHz.
Nap   ckn    ck     vdd    vdd  pmos_lvt  nfin=4    delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 7 fins on ck_out beside its 30 fF
Nan   ckn    ck     vss    vss  nmos_lvt  nfin=3    delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}
Nzp   ckp    ckn    vdd    vdd  pmos_lvt  nfin=8    delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ second shared stage: one shared inverter put -0.38 % at ss_105c
Nzn   ckp    ckn    vss    vss  nmos_lvt  nfin=6    delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nbp   cktp   ckp    vdd    vdd  pmos_lvt  nfin=8    delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ fan-out 3
Nbn   cktp   ckp    vss    vss  nmos_lvt  nfin=6    delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Ntgn  ckp    vdd    ckbp   vss  nmos_lvt  nfin=2    delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ always on, in place of an inverter; sized so that ckb neither leads nor lags ckt
Ntgp  ckp    vss    ckbp   vdd  pmos_lvt  nfin=3    delvtrand={mc*agauss(0,vt_sigma/sqrt(3),1)}  $ 4 + 5 fins: ckb led, the switch pairs opened off-centre, -0.6 % a 100 mV of vcont
Ncbp  ckb    ckbp   vdd    vdd  pmos_lvt  nfin=24   delvtrand={mc*agauss(0,vt_sigma/sqrt(24),1)}  $ 42 fins drive 80: fan-out 2
Ncbn  ckb    ckbp   vss    vss  nmos_lvt  nfin=18   delvtrand={mc*agauss(0,vt_sigma/sqrt(18),1)}
Nctp  ckt    cktp   vdd    vdd  pmos_lvt  nfin=24   delvtrand={mc*agauss(0,vt_sigma/sqrt(24),1)}  $ equal to ckb's
Nctn  ckt    cktp   vss    vss  nmos_lvt  nfin=18   delvtrand={mc*agauss(0,vt_sigma/sqrt(18),1)}

* steering switches
* Both pump currents flow all the time, into vcont or into the dump node, so the mirror drains move only
* by the follower's offset vcont - dmp (3-9 mV) when ck switches.
Nsw1  x1     ckt    vcont  vss  nmos_lvt  nfin=40   delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I1 into vcont while ck is high; 40 fins keep the drop small at Vgs = vdd - vcont
Nsw2  x1     ckb    dmp    vss  nmos_lvt  nfin=40   delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I1 into the dump node while ck is low
Nsw3  y2     ckt    vcont  vdd  pmos_lvt  nfin=40   delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I2 into vcont while ck is low
Nsw4  y2     ckb    dmp    vdd  pmos_lvt  nfin=40   delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I2 into the dump node while ck is high

* C1
C1    vcont  vss    {6p*c_spread}  $ ripple 92 uA x 143 ps / 6 pF = 2.2 mV at 3.5 GHz

* dump node
* A follower holds it at vcont. The pump's switch sides x1 and y2 swing between the two nodes each cycle and
* carry C*(vdmp - vcont) into vcont: with a divider at vdd/2 that moved the duty by 1.2 to 1.8 % a 100 mV
* of vcont (0.30 to 0.42 V at rest), 1.1 % mean at ss_105c. A source follower here latched: with the node
* high the nmos steering switch starved I1.
Nft1  ft_1   ibdcc  vss    vss  nmos_lvt  nfin=8    delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ tail 26 uA (ss_105c) to 46 uA (tt) from ibdcc's gate
Nft2  ft     ibdcc  ft_1   vss  nmos_lvt  nfin=8    delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nfi1  fm     vcont  ft     vss  nmos_lvt  nfin=48   delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}  $ the pumps' 1 % imbalance leaves 3 to 9 mV; offset sigma 6 mV with the pmos pair
Nfi2  dmp    dmp    ft     vss  nmos_lvt  nfin=48   delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}
Nfp1  fm     fm     vdd    vdd  pmos_lvt  nfin=24   delvtrand={mc*agauss(0,vt_sigma/sqrt(24),1)}
Nfp2  dmp    fm     vdd    vdd  pmos_lvt  nfin=24   delvtrand={mc*agauss(0,vt_sigma/sqrt(24),1)}
Cd    dmp    vss    {2p*c_spread}  $ the 92 uA half-cycles move it about 6 mV; the follower's dominant pole

* wire loads
Cw1   ibdcc  vss    {cwire}
Cw2   vbp    vss    {cwire}
Cw3   x1     vss    {cwire}
Cw4   y2     vss    {cwire}
Cw5   ckt    vss    {cwire}
Cw6   ckb    vss    {cwire}
Cw64  ckn    vss    {cwire}
Cw65  ckbp   vss    {cwire}
Cw66  cktp   vss    {cwire}
Cw67  ckp    vss    {cwire}
Cw68  ft_1   vss    {cwire}
Cw69  ft     vss    {cwire}
Cw70  fm     vss    {cwire}
Cw7   vcont  vss    {cwire}
Cw8   dmp    vss    {cwire}
Cw9   dd_1   vss    {cwire}
Cw10  dd_2   vss    {cwire}
Cw11  dd_3   vss    {cwire}
Cw12  dd_4   vss    {cwire}
Cw13  dd_5   vss    {cwire}
Cw14  dd_6   vss    {cwire}
Cw15  dd_7   vss    {cwire}
Cw16  dd_8   vss    {cwire}
Cw17  dd_9   vss    {cwire}
Cw18  dd_10  vss    {cwire}
Cw19  dd_11  vss    {cwire}
Cw20  i1_1   vss    {cwire}
Cw21  i1_2   vss    {cwire}
Cw22  i1_3   vss    {cwire}
Cw23  i1_4   vss    {cwire}
Cw24  i1_5   vss    {cwire}
Cw25  i1_6   vss    {cwire}
Cw26  i1_7   vss    {cwire}
Cw27  i1_8   vss    {cwire}
Cw28  i1_9   vss    {cwire}
Cw29  i1_10  vss    {cwire}
Cw30  i1_11  vss    {cwire}
Cw31  n2_1   vss    {cwire}
Cw32  n2_2   vss    {cwire}
Cw33  n2_3   vss    {cwire}
Cw34  n2_4   vss    {cwire}
Cw35  n2_5   vss    {cwire}
Cw36  n2_6   vss    {cwire}
Cw37  n2_7   vss    {cwire}
Cw38  n2_8   vss    {cwire}
Cw39  n2_9   vss    {cwire}
Cw40  n2_10  vss    {cwire}
Cw41  n2_11  vss    {cwire}
Cw42  pd_1   vss    {cwire}
Cw43  pd_2   vss    {cwire}
Cw44  pd_3   vss    {cwire}
Cw45  pd_4   vss    {cwire}
Cw46  pd_5   vss    {cwire}
Cw47  pd_6   vss    {cwire}
Cw48  pd_7   vss    {cwire}
Cw49  pd_8   vss    {cwire}
Cw50  pd_9   vss    {cwire}
Cw51  pd_10  vss    {cwire}
Cw52  pd_11  vss    {cwire}
Cw53  i2_1   vss    {cwire}
Cw54  i2_2   vss    {cwire}
Cw55  i2_3   vss    {cwire}
Cw56  i2_4   vss    {cwire}
Cw57  i2_5   vss    {cwire}
Cw58  i2_6   vss    {cwire}
Cw59  i2_7   vss    {cwire}
Cw60  i2_8   vss    {cwire}
Cw61  i2_9   vss    {cwire}
Cw62  i2_10  vss    {cwire}
Cw63  i2_11  vss    {cwire}

.ends dcc_det
