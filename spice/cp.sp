* Current-steering charge pump with a replica-biased up source and a dump branch held at vctrl.
* ibcp (10 uA, sourced by the bias block) enters the diode Nd0. Each source is always on and is steered
* either to vctrl or to the dump node dmp; a buffer holds dmp at vctrl, so the sources' drains do not jump
* when they are switched. A replica leg (full scale, switches always on) meets at node x; the amplifier
* arep moves pb until x = vctrl, so the up source matches the down sink at the present vctrl (up/down
* mismatch over the window is then set by device mismatch alone).
* Matching (second review, case S4): at zero phase error up and dn overlap for the reset pulse, so an up/down
* current error e adds e x (reset pulse) of static offset. With single 20-fin sources copied from 4-fin replica
* devices (about 11 mV sigma between each pair at 2.5 uA a fin) the pump bench read 2.7 ps sigma (tt, seeds
* 1..10). Now every mirror device is a stack of four (four times the kit's length: sigma(Vt) halves for the
* same fins and gm/I falls), the replica leg is a full-scale copy of the main devices (50 uA more supply
* current), and the same part reads 0.13 ps sigma. Headroom (finding L5): with 20-fin up sources the replica
* amplifier's output pb sat at the bottom of its range at ss_105c, VH (0.16 V), and up/down mismatch read
* 6.6 % there (1.5 % at VL). The up source and its replica now have 40 fins a device (same stack height):
* pb 0.28 V, mismatch 0.28 / 0.15 / 0.65 % at VL / vmid / VH at ss, 0.12 % or less at tt and ff. Stacks of
* two (twice the fins, same gate area) held the headroom too but doubled gm/I: pfd + cp balance shift 4.9 ps
* worst at tt against 2.3 (design notes). The switches (10 fins) and steering gates (4 fins) are
* twice their first size for the same reason: their mismatch moves the steering instants (0.55 and 0.30 ps
* sigma at ss with 5 and 2 fins).
* MDLL mode (inj_en = 1): I_cp = 5 x ibcp = 50 uA (46.9-52.7 uA measured over the corners, pump bench). PLL mode (inj_en = 0): Ndx joins the pump's
* reference diode Ndn and I_cp falls by K = 1 + nfin(Ndx)/nfin(Ndn) = 6.5 (finding T1: with K = 60 the PLL mode
* crossed at about 2 MHz and needed 115-178 cycles from a 1 % residual; here it crosses at 10-17 MHz with
* 53-59 deg of margin and settles from the worst band residual within 32 cycles, luarin.loopdesign.pll_settle).
* K is set by Ndx's fins alone; the pump bench measures it as cp_k_ratio.
* en = 0 parks both sources in the dump. Steering gates from complementary inputs, one gate each:
*   gvp = nand(up,en) (p switch to vctrl)   gdp = nor(upb,enb) (p switch to dmp)
*   gvn = nor(dnb,enb) (n switch to vctrl)  gdn = nand(dn,en) (n switch to dmp)
.subckt cp up upb dn dnb ibcp en inj_en vctrl vdd vss
* bias: ibcp into Nd0 (2.5 uA a fin); a fixed 10 uA p leg for the amplifier tails (pbr)
Nd0 ibcp ibcp vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ ibcp diode, 2.5 uA a fin: moderate inversion, low Vdsat
Nb1 pbr ibcp vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ 10 uA into the p diode Pb1
NPb1 pbr pbr vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ p diode: pbr biases the amplifier p tails and the pump reference leg
NPb2 nb pbr vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ 10 uA into the pump's reference diode Ndn
Ndn_0 nb nb ndn_x0 vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ pump reference diode, stack of four 4-fin devices: the same current a fin as the sinks
Ndn_1 ndn_x0 nb ndn_x1 vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndn_2 ndn_x1 nb ndn_x2 vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndn_3 ndn_x2 nb vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndxs nbx inj_enb nb vss nmos_lvt nfin=8 delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)} $ PLL-mode switch: closes while inj_en = 0
Ndx_0 nbx nb ndx_x0 vss nmos_lvt nfin=22 delvtrand={mc*agauss(0,vt_sigma/sqrt(22),1)} $ PLL-mode diode: with Ndn, divides I_cp by K = 1 + 22/4 (6.5; measured lower)
Ndx_1 ndx_x0 nb ndx_x1 vss nmos_lvt nfin=22 delvtrand={mc*agauss(0,vt_sigma/sqrt(22),1)}
Ndx_2 ndx_x1 nb ndx_x2 vss nmos_lvt nfin=22 delvtrand={mc*agauss(0,vt_sigma/sqrt(22),1)}
Ndx_3 ndx_x2 nb vss vss nmos_lvt nfin=22 delvtrand={mc*agauss(0,vt_sigma/sqrt(22),1)}
* steering logic
NPiep enb en vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ en inverter, minimum size
Nien enb en vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
NPijp inj_enb inj_en vdd vdd pmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)} $ inj_en inverter, minimum size
Nijn inj_enb inj_en vss vss nmos_lvt nfin=1 delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
NPgvppa gvp up vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ 4 fins drive a 10-fin switch gate within a few ps
NPgvppb gvp en vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvpna gvp up gvp_s vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvpnb gvp_s en vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgdppa gdp upb gdp_s vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ same delay as gvp from the complementary input
NPgdppb gdp_s enb vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdpna gdp upb vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdpnb gdp enb vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgvnpa gvn dnb gvn_s vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgvnpb gvn_s enb vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvnna gvn dnb vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvnnb gvn enb vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgdnpa gdn dn vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgdnpb gdn en vdd vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdnna gdn dn gdn_s vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdnnb gdn_s en vss vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
* main sources: 50 uA each in MDLL mode
Nsk_0 tn nb nsk_x0 vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)} $ down sink, stack of four 20-fin devices = 5 x Ndn: 50 uA
Nsk_1 nsk_x0 nb nsk_x1 vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nsk_2 nsk_x1 nb nsk_x2 vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nsk_3 nsk_x2 nb vss vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nswv vctrl gvn tn vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ switch to vctrl: 10 fins (matching); twice the 5 fins that kept the drop near 20 mV at 50 uA
Nswd dmp gdn tn vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ switch to dmp, equal to the vctrl switch
NPsr_0 tp pb npsr_x0 vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)} $ up source, stack of four 40-fin devices (twice the sink's fins: headroom at VH, see the header), gate from the replica loop
NPsr_1 npsr_x0 pb npsr_x1 vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPsr_2 npsr_x1 pb npsr_x2 vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPsr_3 npsr_x2 pb vdd vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPswv vctrl gvp tp vdd pmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ switch to vctrl
NPswd dmp gdp tp vdd pmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ switch to dmp
* replica leg at full scale, switches always on
Nrsk_0 trn nb nrsk_x0 vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)} $ replica sink, equal to Nsk (by fin count, 20 mV x sqrt(2/80) = 3.2 mV sigma between the two stacks; not simulated alone)
Nrsk_1 nrsk_x0 nb nrsk_x1 vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nrsk_2 nrsk_x1 nb nrsk_x2 vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nrsk_3 nrsk_x2 nb vss vss nmos_lvt nfin=20 delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nrsw x vdd trn vss nmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ replica of the closed n switch, equal to Nswv
NPrsr_0 trp pb nprsr_x0 vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)} $ replica source, equal to NPsr
NPrsr_1 nprsr_x0 pb nprsr_x1 vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPrsr_2 nprsr_x1 pb nprsr_x2 vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPrsr_3 nprsr_x2 pb vdd vdd pmos_lvt nfin=40 delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPrsw x vss trp vdd pmos_lvt nfin=10 delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)} $ replica of the closed p switch, equal to NPswv
* arep: replica amplifier: pb rises while x > vctrl, so x follows vctrl
NPareppt arep_tp pbr vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ p-pair tail, 5 uA from pbr
NParepp1 arep_dp1 x arep_tp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ p pair: works from vss up to about 0.3 V
NParepp2 pb vctrl arep_tp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Narepn3 arep_dp1 arep_dp1 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ n mirror load of the p pair
Narepn4 pb arep_dp1 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Narepnt arep_tn ibcp vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ n-pair tail, 5 uA from the ibcp diode
Narepn1 arep_dn1 x arep_tn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ n pair: works from about 0.25 V up
Narepn2 pb vctrl arep_tn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NParepp3 arep_dn1 arep_dn1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ p mirror load of the n pair
NParepp4 pb arep_dn1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ccomp pb vss {50f*c_spread} $ dominant pole of the replica loop; also holds pb against switching kicks
* abuf: unity-gain buffer: dmp follows vctrl
NPabufpt abuf_tp pbr vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ p-pair tail, 5 uA from pbr
NPabufp1 abuf_dp1 vctrl abuf_tp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ p pair: works from vss up to about 0.3 V
NPabufp2 dmp dmp abuf_tp vdd pmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nabufn3 abuf_dp1 abuf_dp1 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ n mirror load of the p pair
Nabufn4 dmp abuf_dp1 vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nabufnt abuf_tn ibcp vss vss nmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ n-pair tail, 5 uA from the ibcp diode
Nabufn1 abuf_dn1 vctrl abuf_tn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)} $ n pair: works from about 0.25 V up
Nabufn2 dmp dmp abuf_tn vss nmos_lvt nfin=4 delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPabufp3 abuf_dn1 abuf_dn1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)} $ p mirror load of the n pair
NPabufp4 dmp abuf_dn1 vdd vdd pmos_lvt nfin=2 delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cdump dmp vss {50f*c_spread} $ absorbs the dump current of a phase-error pulse (50 uA x 20 ps = 1 fC: 20 mV)
* wire load on every net this block drives
Cw0 pbr vss {cwire}
Cw1 nb vss {cwire}
Cw2 nbx vss {cwire}
Cw3 enb vss {cwire}
Cw4 inj_enb vss {cwire}
Cw5 gvp vss {cwire}
Cw6 gvp_s vss {cwire}
Cw7 gdp vss {cwire}
Cw8 gdp_s vss {cwire}
Cw9 gvn vss {cwire}
Cw10 gvn_s vss {cwire}
Cw11 gdn vss {cwire}
Cw12 gdn_s vss {cwire}
Cw13 tn vss {cwire}
Cw14 tp vss {cwire}
Cw15 dmp vss {cwire}
Cw16 pb vss {cwire}
Cw17 x vss {cwire}
Cw18 trn vss {cwire}
Cw19 trp vss {cwire}
Cw20 arep_tp vss {cwire}
Cw21 arep_dp1 vss {cwire}
Cw22 arep_tn vss {cwire}
Cw23 arep_dn1 vss {cwire}
Cw24 abuf_tp vss {cwire}
Cw25 abuf_dp1 vss {cwire}
Cw26 abuf_tn vss {cwire}
Cw27 abuf_dn1 vss {cwire}
Cws0 ndn_x0 vss {cwire}
Cws1 ndn_x1 vss {cwire}
Cws2 ndn_x2 vss {cwire}
Cws3 ndx_x0 vss {cwire}
Cws4 ndx_x1 vss {cwire}
Cws5 ndx_x2 vss {cwire}
Cws6 nsk_x0 vss {cwire}
Cws7 nsk_x1 vss {cwire}
Cws8 nsk_x2 vss {cwire}
Cws9 npsr_x0 vss {cwire}
Cws10 npsr_x1 vss {cwire}
Cws11 npsr_x2 vss {cwire}
Cws12 nrsk_x0 vss {cwire}
Cws13 nrsk_x1 vss {cwire}
Cws14 nrsk_x2 vss {cwire}
Cws15 nprsr_x0 vss {cwire}
Cws16 nprsr_x1 vss {cwire}
Cws17 nprsr_x2 vss {cwire}
.ends cp
