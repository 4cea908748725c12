* dcc_det -- duty detector of the DCC loop: a charge pump on C1 that rests only at 50 % (the specification,
* section The product; after Razavi, "Fifty Applications of the CMOS Inverter, Part 5", IEEE SSC Magazine,
* Summer 2025). I1 pulls charge off C1 (vcont falls) while ck is high; I2 puts charge on it (vcont rises)
* while ck is low. vcont rests where T_high*I1 = T_low*I2, i.e. D = I2/(I1+I2): the I1/I2 ratio sets the
* accuracy, so both pump currents come from long, wide mirror stacks.
*   ck     the buffered clock (ck_out), five inversions after Inv3, so the loop is negative (finding R9)
*   ibdcc  bias current input: 10 uA sourced by the bias block into the nmos diode stack here
*   vcont  control voltage to dcc_cor, on C1; rises while ck is low, falls while ck is high
* Both pump currents flow all the time and are steered either into vcont or into a dump node held at vdd/2,
* so the mirror drains move only by vcont - vdd/2 when ck switches and little charge is shared with C1.
* Mirror stacks: 12 devices in series (a 12x longer channel), so that 92 uA runs at Vgs near 0.42 V with
* drain headroom from vcont 0.27 to 0.43 V; each device's area (92 or 184 fins x 12) holds the Vt mismatch of
* the nmos pair to 0.85 mV and of the pmos pair to 0.60 mV: sigma(I1/I2) ~ 9/V x 1.04 mV = 0.9 %
* (budget 1.7 %, duty sigma a quarter of it); over vcont 0.3...0.4 V the DC ratio I1/I2 moves 1.000...1.013.
.subckt dcc_det ck ibdcc vcont vdd vss
* ---- bias: nmos diode stack for ibdcc; its gate line is the ibdcc node itself ----
Ndd1 ibdcc ibdcc dd_1 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ diode for ibdcc (10 uA): 10 fins x 12 high, Vgs near 0.42 V
Ndd2 dd_1 ibdcc dd_2 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ rest of the stack: the same device in series (a longer channel)
Ndd3 dd_2 ibdcc dd_3 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd4 dd_3 ibdcc dd_4 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd5 dd_4 ibdcc dd_5 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd6 dd_5 ibdcc dd_6 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd7 dd_6 ibdcc dd_7 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd8 dd_7 ibdcc dd_8 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd9 dd_8 ibdcc dd_9 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd10 dd_9 ibdcc dd_10 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd11 dd_10 ibdcc dd_11 vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
Ndd12 dd_11 ibdcc vss vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}
* ---- I1: nmos mirror stack; steered into vcont while ck is high, into the dump node while low ----
Ni11 x1 ibdcc i1_1 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)} $ I1 sink: 92/10 x 10 uA ~ 92 uA; 92 fins x 12 high for matching
Ni12 i1_1 ibdcc i1_2 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)} $ rest of the stack: the same device in series (a longer channel)
Ni13 i1_2 ibdcc i1_3 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni14 i1_3 ibdcc i1_4 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni15 i1_4 ibdcc i1_5 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni16 i1_5 ibdcc i1_6 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni17 i1_6 ibdcc i1_7 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni18 i1_7 ibdcc i1_8 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni19 i1_8 ibdcc i1_9 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni110 i1_9 ibdcc i1_10 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni111 i1_10 ibdcc i1_11 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Ni112 i1_11 ibdcc vss vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
* ---- nmos stack feeding the pmos diode: a copy of the I1 stack, so I1/I2 rests on one nmos pair and one pmos pair ----
Nn21 vbp ibdcc n2_1 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)} $ equal to the I1 stack (92 fins x 12)
Nn22 n2_1 ibdcc n2_2 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)} $ rest of the stack: the same device in series (a longer channel)
Nn23 n2_2 ibdcc n2_3 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn24 n2_3 ibdcc n2_4 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn25 n2_4 ibdcc n2_5 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn26 n2_5 ibdcc n2_6 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn27 n2_6 ibdcc n2_7 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn28 n2_7 ibdcc n2_8 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn29 n2_8 ibdcc n2_9 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn210 n2_9 ibdcc n2_10 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn211 n2_10 ibdcc n2_11 vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
Nn212 n2_11 ibdcc vss vss nmos_lvt nfin=92 delvtrand={mc*agauss(0,vt_sigma/sqrt(92),1)}
* ---- pmos diode stack (gate line vbp) ----
Npd1 vbp vbp pd_1 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)} $ pmos diode: 184 fins x 12; wider than the nmos so Vsg stays low and I2 keeps its drain headroom
Npd2 pd_1 vbp pd_2 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)} $ rest of the stack: the same device in series (a longer channel)
Npd3 pd_2 vbp pd_3 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd4 pd_3 vbp pd_4 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd5 pd_4 vbp pd_5 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd6 pd_5 vbp pd_6 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd7 pd_6 vbp pd_7 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd8 pd_7 vbp pd_8 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd9 pd_8 vbp pd_9 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd10 pd_9 vbp pd_10 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd11 pd_10 vbp pd_11 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Npd12 pd_11 vbp vdd vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
* ---- I2: pmos mirror stack; steered into vcont while ck is low, into the dump node while high ----
Ni21 y2 vbp i2_1 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)} $ I2 source: copy of the pmos diode stack (1:1)
Ni22 i2_1 vbp i2_2 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)} $ rest of the stack: the same device in series (a longer channel)
Ni23 i2_2 vbp i2_3 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni24 i2_3 vbp i2_4 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni25 i2_4 vbp i2_5 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni26 i2_5 vbp i2_6 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni27 i2_6 vbp i2_7 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni28 i2_7 vbp i2_8 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni29 i2_8 vbp i2_9 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni210 i2_9 vbp i2_10 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni211 i2_10 vbp i2_11 vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
Ni212 i2_11 vbp vdd vdd pmos_lvt nfin=184 delvtrand={mc*agauss(0,vt_sigma/sqrt(184),1)}
* ---- clock phases: ckt through an always-on pass gate, ckb through an inverter, about equally delayed ----
Npgn ck vdd ckt vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ pass gate nmos: about one inverter delay, so ckt and ckb cross together (8 fins here and in the inverter moved the 40 % step's duty by -0.5 %)
Npgp ck vss ckt vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ pass gate pmos
Nivp ckb ck vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ inverter for ckb: 2 fins, as the pass gate
Nivn ckb ck vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ inverter nmos
* ---- steering switches ----
Nsw1 x1 ckt vcont vss nmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)} $ I1 into vcont while ck is high: 40 fins keep the drop small at Vgs = vdd - vcont
Nsw2 x1 ckb dmp vss nmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)} $ I1 into the dump node while ck is low
Nsw3 y2 ckt vcont vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)} $ I2 into vcont while ck is low
Nsw4 y2 ckb dmp vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)} $ I2 into the dump node while ck is high
* ---- C1 ----
C1 vcont vss {6p*c_spread} $ C1: ripple I1*T_high/C1 = 92 uA x 143 ps / 6pF at 3.5 GHz, under the 3 mV row
* ---- dump node, held near vcont's resting value by a divider ----
* (a unity-gain follower with a 10 uA tail latched here: with the dump node high the nmos steering switch starves
* I1, and the follower could not pull the node back)
Rd1 vdd dmp {50k*r_spread} $ dump node at vdd/2: a 7 uA divider, 25 kOhm source against the +-92 uA steered halves
Rd2 dmp vss {50k*r_spread} $ lower half of the divider
Cd dmp vss {2p*c_spread} $ dump node cap: the +-92 uA half-cycle steps move it ~6 mV
* ---- wire load on every driven net ----
Cw1 ibdcc vss {cwire}
Cw2 vbp vss {cwire}
Cw3 x1 vss {cwire}
Cw4 y2 vss {cwire}
Cw5 ckt vss {cwire}
Cw6 ckb vss {cwire}
Cw7 vcont vss {cwire}
Cw8 dmp vss {cwire}
Cw9 dd_1 vss {cwire}
Cw10 dd_2 vss {cwire}
Cw11 dd_3 vss {cwire}
Cw12 dd_4 vss {cwire}
Cw13 dd_5 vss {cwire}
Cw14 dd_6 vss {cwire}
Cw15 dd_7 vss {cwire}
Cw16 dd_8 vss {cwire}
Cw17 dd_9 vss {cwire}
Cw18 dd_10 vss {cwire}
Cw19 dd_11 vss {cwire}
Cw20 i1_1 vss {cwire}
Cw21 i1_2 vss {cwire}
Cw22 i1_3 vss {cwire}
Cw23 i1_4 vss {cwire}
Cw24 i1_5 vss {cwire}
Cw25 i1_6 vss {cwire}
Cw26 i1_7 vss {cwire}
Cw27 i1_8 vss {cwire}
Cw28 i1_9 vss {cwire}
Cw29 i1_10 vss {cwire}
Cw30 i1_11 vss {cwire}
Cw31 n2_1 vss {cwire}
Cw32 n2_2 vss {cwire}
Cw33 n2_3 vss {cwire}
Cw34 n2_4 vss {cwire}
Cw35 n2_5 vss {cwire}
Cw36 n2_6 vss {cwire}
Cw37 n2_7 vss {cwire}
Cw38 n2_8 vss {cwire}
Cw39 n2_9 vss {cwire}
Cw40 n2_10 vss {cwire}
Cw41 n2_11 vss {cwire}
Cw42 pd_1 vss {cwire}
Cw43 pd_2 vss {cwire}
Cw44 pd_3 vss {cwire}
Cw45 pd_4 vss {cwire}
Cw46 pd_5 vss {cwire}
Cw47 pd_6 vss {cwire}
Cw48 pd_7 vss {cwire}
Cw49 pd_8 vss {cwire}
Cw50 pd_9 vss {cwire}
Cw51 pd_10 vss {cwire}
Cw52 pd_11 vss {cwire}
Cw53 i2_1 vss {cwire}
Cw54 i2_2 vss {cwire}
Cw55 i2_3 vss {cwire}
Cw56 i2_4 vss {cwire}
Cw57 i2_5 vss {cwire}
Cw58 i2_6 vss {cwire}
Cw59 i2_7 vss {cwire}
Cw60 i2_8 vss {cwire}
Cw61 i2_9 vss {cwire}
Cw62 i2_10 vss {cwire}
Cw63 i2_11 vss {cwire}
.ends dcc_det
