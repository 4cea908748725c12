* ==============================================================================
* dcc_det.sp            Duty detector: steered pump on C1
* ==============================================================================
* After Razavi, "Fifty Applications of the CMOS Inverter, Part 5", IEEE Solid-State Circuits Magazine,
* Summer 2025. vcont rests where T_high*I1 = T_low*I2, so the I1/I2 match sets the accuracy.

.subckt dcc_det ck ibdcc vcont vdd vss

* ibdcc diode stack
* The nmos mirrors are stacks of 18 devices and the pmos ones stacks of 12. Stacks of 12 nmos ran near weak
* inversion at ff_m40c, where more fins hardly cut the mismatch. The gate area is held small enough that a
* seed starting from the mc = 0 state settles in the bench's 24 warm-up cycles.
Ndd1   ibdcc  ibdcc  dd_1   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}  $ 10 uA from the bias block; 15 fins
Ndd2   dd_1   ibdcc  dd_2   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd3   dd_2   ibdcc  dd_3   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd4   dd_3   ibdcc  dd_4   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd5   dd_4   ibdcc  dd_5   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd6   dd_5   ibdcc  dd_6   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd7   dd_6   ibdcc  dd_7   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd8   dd_7   ibdcc  dd_8   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd9   dd_8   ibdcc  dd_9   vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd10  dd_9   ibdcc  dd_10  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd11  dd_10  ibdcc  dd_11  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd12  dd_11  ibdcc  dd_12  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd13  dd_12  ibdcc  dd_13  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd14  dd_13  ibdcc  dd_14  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd15  dd_14  ibdcc  dd_15  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd16  dd_15  ibdcc  dd_16  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd17  dd_16  ibdcc  dd_17  vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}
Ndd18  dd_17  ibdcc  vss    vss  nmos_lvt  nfin=15  delvtrand={mc*agauss(0,vt_sigma/sqrt(15),1)}

* I1, nmos stack
* The stack areas hold the nmos pair to 0.57 mV and the pmos pair to 0.49 mV of Vt mismatch, for a duty sigma
* of 0.29-0.37 % at 80-140 uA and 0.45 % at ff_m40c with 55 uA (30 seeds, vcont held).
Ni11   x1     ibdcc  i1_1   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}  $ 92 uA: 138 fins against the diode's 15
Ni12   i1_1   ibdcc  i1_2   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni13   i1_2   ibdcc  i1_3   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni14   i1_3   ibdcc  i1_4   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni15   i1_4   ibdcc  i1_5   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni16   i1_5   ibdcc  i1_6   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni17   i1_6   ibdcc  i1_7   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni18   i1_7   ibdcc  i1_8   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni19   i1_8   ibdcc  i1_9   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni110  i1_9   ibdcc  i1_10  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni111  i1_10  ibdcc  i1_11  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni112  i1_11  ibdcc  i1_12  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni113  i1_12  ibdcc  i1_13  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni114  i1_13  ibdcc  i1_14  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni115  i1_14  ibdcc  i1_15  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni116  i1_15  ibdcc  i1_16  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni117  i1_16  ibdcc  i1_17  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Ni118  i1_17  ibdcc  vss    vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}

* pmos diode feed, a copy of the I1 stack
Nn21   vbp    ibdcc  n2_1   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}  $ I1 and I2 rest on one nmos pair and one pmos pair
Nn22   n2_1   ibdcc  n2_2   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn23   n2_2   ibdcc  n2_3   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn24   n2_3   ibdcc  n2_4   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn25   n2_4   ibdcc  n2_5   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn26   n2_5   ibdcc  n2_6   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn27   n2_6   ibdcc  n2_7   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn28   n2_7   ibdcc  n2_8   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn29   n2_8   ibdcc  n2_9   vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn210  n2_9   ibdcc  n2_10  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn211  n2_10  ibdcc  n2_11  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn212  n2_11  ibdcc  n2_12  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn213  n2_12  ibdcc  n2_13  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn214  n2_13  ibdcc  n2_14  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn215  n2_14  ibdcc  n2_15  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn216  n2_15  ibdcc  n2_16  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn217  n2_16  ibdcc  n2_17  vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}
Nn218  n2_17  ibdcc  vss    vss  nmos_lvt  nfin=138  delvtrand={mc*agauss(0,vt_sigma/sqrt(138),1)}

* pmos diode stack
* Its gate sits at 0.33-0.35 V, in the middle of vcont's rest points at ss_105c (0.29-0.37 V), so I2 and the
* diode see nearly the same Vsd there. I1/I2 then moves 2 % from vcont 0.29 to 0.38 V.
Npd1   vbp    vbp  pd_1   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}  $ 276 fins: W/L 1.5 times the old 12 x 184, Vsg 0.34 V at ss_105c
Npd2   pd_1   vbp  pd_2   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd3   pd_2   vbp  pd_3   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd4   pd_3   vbp  pd_4   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd5   pd_4   vbp  pd_5   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd6   pd_5   vbp  pd_6   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd7   pd_6   vbp  pd_7   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd8   pd_7   vbp  pd_8   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd9   pd_8   vbp  pd_9   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd10  pd_9   vbp  pd_10  vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd11  pd_10  vbp  pd_11  vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Npd12  pd_11  vbp  vdd    vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}

* I2, pmos stack
Ni21   y2     vbp  i2_1   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}  $ 1:1 with the diode
Ni22   i2_1   vbp  i2_2   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni23   i2_2   vbp  i2_3   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni24   i2_3   vbp  i2_4   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni25   i2_4   vbp  i2_5   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni26   i2_5   vbp  i2_6   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni27   i2_6   vbp  i2_7   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni28   i2_7   vbp  i2_8   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni29   i2_8   vbp  i2_9   vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni210  i2_9   vbp  i2_10  vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni211  i2_10  vbp  i2_11  vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}
Ni212  i2_11  vbp  vdd    vdd  pmos_lvt  nfin=276  delvtrand={mc*agauss(0,vt_sigma/sqrt(276),1)}

* clock phases
* ckt passes a transmission gate and two inverters and ckb three, the last two alike, so both phases leave
* with the same edges (skew within 0.5 ps). With ckb 3-5 ps late the switch pairs opened off-centre and
* pulled the duty by -1.1 % at ff_m40c. The input stage's 8 + 6 fins hold its threshold sigma to 5.4 mV,
* which moves the detected duty 0.03 % a mV at 4.5 GHz.
Nap   ckn   ck    vdd  vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ 8 + 6 fins on ck_out beside its 30 fF; switching point -2 / +6 / -8 mV from vdd/2 at tt / ss / ff
Nan   ckn   ck    vss  vss  nmos_lvt  nfin=6   delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nzp   ckp   ckn   vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ second shared stage: one shared inverter put -0.38 % at ss_105c
Nzn   ckp   ckn   vss  vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Ntgn  ckp   vdd   ta   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ always on, in place of an inverter
Ntgp  ckp   vss   ta   vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}  $ 8 + 12 fins against the 18 + 12-fin inverter: ckt and ckb within 0.5 ps
Nbxp  ba    ckp   vdd  vdd  pmos_lvt  nfin=18  delvtrand={mc*agauss(0,vt_sigma/sqrt(18),1)}  $ ckb's extra inversion
Nbxn  ba    ckp   vss  vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Ntmp  cktp  ta    vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ equal to ckb's
Ntmn  cktp  ta    vss  vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nbmp  ckbp  ba    vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ fan-out 3
Nbmn  ckbp  ba    vss  vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nctp  ckt   cktp  vdd  vdd  pmos_lvt  nfin=48  delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}  $ 84 fins drive 80 of steering gate
Nctn  ckt   cktp  vss  vss  nmos_lvt  nfin=36  delvtrand={mc*agauss(0,vt_sigma/sqrt(36),1)}
Ncbp  ckb   ckbp  vdd  vdd  pmos_lvt  nfin=48  delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}  $ equal to ckt's
Ncbn  ckb   ckbp  vss  vss  nmos_lvt  nfin=36  delvtrand={mc*agauss(0,vt_sigma/sqrt(36),1)}

* steering switches
* Both pump currents flow all the time, into vcont or into the dump node, so the mirror drains move only
* by the follower's offset vcont - dmp (3-9 mV) when ck switches.
Nsw1  x1   ckt  vcont  vss  nmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I1 into vcont while ck is high; 40 fins keep the drop small at Vgs = vdd - vcont
Nsw2  x1   ckb  dmp    vss  nmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I1 into the dump node while ck is low
Nsw3  y2   ckt  vcont  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I2 into vcont while ck is low
Nsw4  y2   ckb  dmp    vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ I2 into the dump node while ck is high

* C1
C1   vcont  vss  {6p*c_spread}  $ ripple 92 uA x 143 ps / 6 pF = 2.2 mV at 3.5 GHz

* dump node
* A follower holds it at vcont, because the switch sides x1 and y2 swing between the two nodes each cycle
* and carry C*(vdmp - vcont) into vcont. A divider at vdd/2 there moved the duty up to 1.8 % a 100 mV of
* vcont, and a source follower latched with the node high and starved I1.
Nft1  ft_1  ibdcc  vss   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ tail 26 uA (ss_105c) to 46 uA (tt) from ibdcc's gate
Nft2  ft    ibdcc  ft_1  vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nfi1  fm    vcont  ft    vss  nmos_lvt  nfin=48  delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}  $ the pumps' 1 % imbalance leaves 3 to 9 mV; offset sigma 6 mV with the pmos pair
Nfi2  dmp   dmp    ft    vss  nmos_lvt  nfin=48  delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}
Nfp1  fm    fm     vdd   vdd  pmos_lvt  nfin=24  delvtrand={mc*agauss(0,vt_sigma/sqrt(24),1)}
Nfp2  dmp   fm     vdd   vdd  pmos_lvt  nfin=24  delvtrand={mc*agauss(0,vt_sigma/sqrt(24),1)}
Cd   dmp  vss  {2p*c_spread}  $ the 92 uA half-cycles move it about 6 mV; the follower's dominant pole

* wire loads
Cw1   ibdcc  vss  {cwire}
Cw2   vbp    vss  {cwire}
Cw3   x1     vss  {cwire}
Cw4   y2     vss  {cwire}
Cw5   ckt    vss  {cwire}
Cw6   ckb    vss  {cwire}
Cw7   ckn    vss  {cwire}
Cw8   ckbp   vss  {cwire}
Cw9   cktp   vss  {cwire}
Cw10  ckp    vss  {cwire}
Cw11  ft_1   vss  {cwire}
Cw12  ft     vss  {cwire}
Cw13  fm     vss  {cwire}
Cw14  vcont  vss  {cwire}
Cw15  dmp    vss  {cwire}
Cw16  dd_1   vss  {cwire}
Cw17  dd_2   vss  {cwire}
Cw18  dd_3   vss  {cwire}
Cw19  dd_4   vss  {cwire}
Cw20  dd_5   vss  {cwire}
Cw21  dd_6   vss  {cwire}
Cw22  dd_7   vss  {cwire}
Cw23  dd_8   vss  {cwire}
Cw24  dd_9   vss  {cwire}
Cw25  dd_10  vss  {cwire}
Cw26  dd_11  vss  {cwire}
Cw27  dd_12  vss  {cwire}
Cw28  dd_13  vss  {cwire}
Cw29  dd_14  vss  {cwire}
Cw30  dd_15  vss  {cwire}
Cw31  dd_16  vss  {cwire}
Cw32  dd_17  vss  {cwire}
Cw33  i1_1   vss  {cwire}
Cw34  i1_2   vss  {cwire}
Cw35  i1_3   vss  {cwire}
Cw36  i1_4   vss  {cwire}
Cw37  i1_5   vss  {cwire}
Cw38  i1_6   vss  {cwire}
Cw39  i1_7   vss  {cwire}
Cw40  i1_8   vss  {cwire}
Cw41  i1_9   vss  {cwire}
Cw42  i1_10  vss  {cwire}
Cw43  i1_11  vss  {cwire}
Cw44  i1_12  vss  {cwire}
Cw45  i1_13  vss  {cwire}
Cw46  i1_14  vss  {cwire}
Cw47  i1_15  vss  {cwire}
Cw48  i1_16  vss  {cwire}
Cw49  i1_17  vss  {cwire}
Cw50  n2_1   vss  {cwire}
Cw51  n2_2   vss  {cwire}
Cw52  n2_3   vss  {cwire}
Cw53  n2_4   vss  {cwire}
Cw54  n2_5   vss  {cwire}
Cw55  n2_6   vss  {cwire}
Cw56  n2_7   vss  {cwire}
Cw57  n2_8   vss  {cwire}
Cw58  n2_9   vss  {cwire}
Cw59  n2_10  vss  {cwire}
Cw60  n2_11  vss  {cwire}
Cw61  n2_12  vss  {cwire}
Cw62  n2_13  vss  {cwire}
Cw63  n2_14  vss  {cwire}
Cw64  n2_15  vss  {cwire}
Cw65  n2_16  vss  {cwire}
Cw66  n2_17  vss  {cwire}
Cw67  pd_1   vss  {cwire}
Cw68  pd_2   vss  {cwire}
Cw69  pd_3   vss  {cwire}
Cw70  pd_4   vss  {cwire}
Cw71  pd_5   vss  {cwire}
Cw72  pd_6   vss  {cwire}
Cw73  pd_7   vss  {cwire}
Cw74  pd_8   vss  {cwire}
Cw75  pd_9   vss  {cwire}
Cw76  pd_10  vss  {cwire}
Cw77  pd_11  vss  {cwire}
Cw78  i2_1   vss  {cwire}
Cw79  i2_2   vss  {cwire}
Cw80  i2_3   vss  {cwire}
Cw81  i2_4   vss  {cwire}
Cw82  i2_5   vss  {cwire}
Cw83  i2_6   vss  {cwire}
Cw84  i2_7   vss  {cwire}
Cw85  i2_8   vss  {cwire}
Cw86  i2_9   vss  {cwire}
Cw87  i2_10  vss  {cwire}
Cw88  i2_11  vss  {cwire}
Cw89  ta     vss  {cwire}
Cw90  ba     vss  {cwire}

.ends dcc_det
