* ==============================================================================
* cp.sp                 Current-steering charge pump, replica-biased up source
* ==============================================================================

.subckt cp up upb dn dnb ibcp en inj_en vctrl vdd vss

* bias
* I_cp is 5 x ibcp = 50 uA in MDLL mode. In PLL mode (inj_en = 0) Ndx joins the reference diode Ndn and
* divides I_cp by K = 1 + 26/4 = 7.5, so the PLL mode crosses at 10-13 MHz. With K = 60 it crossed near
* 2 MHz and settled too slowly; with K = 6.5 on the scaled ring (K_VCO up to 16 % higher at ss) its closed
* loop reached 25.15 MHz at ss_105c, N = 14. The pump bench measures K as cp_k_ratio.
Nd0    ibcp    ibcp     vss     vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ ibcp diode, 2.5 uA a fin: moderate inversion, low Vdsat; with Nb1, NPb1 and NPb2 it spreads I_cp over 22-83 uA across ten seeds at ff_m40c
Nb1    pbr     ibcp     vss     vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ 10 uA into the p diode Pb1
NPb1   pbr     pbr      vdd     vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ p diode: pbr biases the amplifier p tails and the pump reference leg
NPb2   nb      pbr      vdd     vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ 10 uA into the pump's reference diode Ndn
Ndn_0  nb      nb       ndn_x0  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ pump reference diode, stack of four 4-fin devices: the same current a fin as the sinks
Ndn_1  ndn_x0  nb       ndn_x1  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndn_2  ndn_x1  nb       ndn_x2  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndn_3  ndn_x2  nb       vss     vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndxs   nbx     inj_enb  nb      vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ PLL-mode switch: closes while inj_en = 0
Ndx_0  nbx     nb       ndx_x0  vss  nmos_lvt  nfin=26  delvtrand={mc*agauss(0,vt_sigma/sqrt(26),1)}  $ PLL-mode diode: with Ndn, divides I_cp by K = 1 + 26/4 (7.5; measured lower)
Ndx_1  ndx_x0  nb       ndx_x1  vss  nmos_lvt  nfin=26  delvtrand={mc*agauss(0,vt_sigma/sqrt(26),1)}
Ndx_2  ndx_x1  nb       ndx_x2  vss  nmos_lvt  nfin=26  delvtrand={mc*agauss(0,vt_sigma/sqrt(26),1)}
Ndx_3  ndx_x2  nb       vss     vss  nmos_lvt  nfin=26  delvtrand={mc*agauss(0,vt_sigma/sqrt(26),1)}

* steering logic
* en = 0 parks both sources in the dump. One gate a switch, from complementary inputs:
*   gvp = nand(up,en)    p switch to vctrl
*   gdp = nor(upb,enb)   p switch to dmp
*   gvn = nor(dnb,enb)   n switch to vctrl
*   gdn = nand(dn,en)    n switch to dmp
* Gates of 4 fins and switches of 10 fins are twice their first size, because their mismatch moves the
* steering instants (0.55 and 0.30 ps sigma at ss with the first sizes).
NPiep    enb      en      vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ en inverter, minimum size
Nien     enb      en      vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
NPijp    inj_enb  inj_en  vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ inj_en inverter, minimum size
Nijn     inj_enb  inj_en  vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
NPgvppa  gvp      up      vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 4 fins drive a 10-fin switch gate within a few ps
NPgvppb  gvp      en      vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvpna   gvp      up      gvp_s  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvpnb   gvp_s    en      vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgdppa  gdp      upb     gdp_s  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ same delay as gvp from the complementary input
NPgdppb  gdp_s    enb     vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdpna   gdp      upb     vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdpnb   gdp      enb     vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgvnpa  gvn      dnb     gvn_s  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgvnpb  gvn_s    enb     vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvnna   gvn      dnb     vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngvnnb   gvn      enb     vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgdnpa  gdn      dn      vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPgdnpb  gdn      en      vdd    vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdnna   gdn      dn      gdn_s  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ngdnnb   gdn_s    en      vss    vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}

* main sources, 50 uA each in MDLL mode
* Every mirror device is a stack of four, which halves sigma(Vt) for the same fins: single 20-fin sources
* read 2.7 ps sigma of static offset in the pump bench. The up source has twice the sink's fins because
* with 20 fins pb sat at 0.16 V at ss_105c, VH, and up/down mismatch reached 6.6 %.
* Threshold sensitivities (one device at a time, ff_m40c, reset pulse 16.7 ps): the four stacks still carry
* 1.06 ps sigma of the pump + PFD balance (main against replica, 0.82 n and 0.68 p), the top device of each
* stack about half of it. Twice their fins, or stacks of eight, gave larger shifts, not smaller: the
* seeds whose I_cp the 4-fin bias mirrors below leave at 22 uA (ff_m40c) divide a larger fixed charge.
Nsk_0   tn       nb   nsk_x0   vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}  $ down sink, stack of four 20-fin devices = 5 x Ndn: 50 uA
Nsk_1   nsk_x0   nb   nsk_x1   vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nsk_2   nsk_x1   nb   nsk_x2   vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nsk_3   nsk_x2   nb   vss      vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nswv    vctrl    gvn  tn       vss  nmos_lvt  nfin=10  delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ switch to vctrl: 10 fins (matching); twice the 5 fins that kept the drop near 20 mV at 50 uA
Nswd    dmp      gdn  tn       vss  nmos_lvt  nfin=10  delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ switch to dmp, equal to the vctrl switch
NPsr_0  tp       pb   npsr_x0  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ up source, stack of four 40-fin devices (twice the sink's fins: headroom at VH), gate from the replica loop
NPsr_1  npsr_x0  pb   npsr_x1  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPsr_2  npsr_x1  pb   npsr_x2  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPsr_3  npsr_x2  pb   vdd      vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPswv   vctrl    gvp  tp       vdd  pmos_lvt  nfin=10  delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ switch to vctrl
NPswd   dmp      gdp  tp       vdd  pmos_lvt  nfin=10  delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ switch to dmp

* replica leg at full scale, switches always on
* arep moves pb until x = vctrl, so the up source matches the down sink at the present vctrl.
Nrsk_0   trn       nb   nrsk_x0   vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}  $ replica sink, equal to Nsk (by fin count, 20 mV x sqrt(2/80) = 3.2 mV sigma between the two stacks; not simulated alone)
Nrsk_1   nrsk_x0   nb   nrsk_x1   vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nrsk_2   nrsk_x1   nb   nrsk_x2   vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nrsk_3   nrsk_x2   nb   vss       vss  nmos_lvt  nfin=20  delvtrand={mc*agauss(0,vt_sigma/sqrt(20),1)}
Nrsw     x         vdd  trn       vss  nmos_lvt  nfin=10  delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ replica of the closed n switch, equal to Nswv
NPrsr_0  trp       pb   nprsr_x0  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}  $ replica source, equal to NPsr
NPrsr_1  nprsr_x0  pb   nprsr_x1  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPrsr_2  nprsr_x1  pb   nprsr_x2  vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPrsr_3  nprsr_x2  pb   vdd       vdd  pmos_lvt  nfin=40  delvtrand={mc*agauss(0,vt_sigma/sqrt(40),1)}
NPrsw    x         vss  trp       vdd  pmos_lvt  nfin=10  delvtrand={mc*agauss(0,vt_sigma/sqrt(10),1)}  $ replica of the closed p switch, equal to NPswv

* replica amplifier arep
NPareppt  arep_tp   pbr       vdd      vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ p-pair tail, 5 uA from pbr
NParepp1  arep_dp1  x         arep_tp  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ p pair: works from vss up to about 0.3 V
NParepp2  pb        vctrl     arep_tp  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Narepn3   arep_dp1  arep_dp1  vss      vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ n mirror load of the p pair
Narepn4   pb        arep_dp1  vss      vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Narepnt   arep_tn   ibcp      vss      vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ n-pair tail, 5 uA from the ibcp diode
Narepn1   arep_dn1  x         arep_tn  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ n pair: works from about 0.25 V up
Narepn2   pb        vctrl     arep_tn  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NParepp3  arep_dn1  arep_dn1  vdd      vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ p mirror load of the n pair
NParepp4  pb        arep_dn1  vdd      vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Ccomp  pb   vss  {50f*c_spread}  $ dominant pole of the replica loop; also holds pb against switching kicks

* dump buffer abuf
* dmp follows vctrl, so the sources' drains do not jump when they are switched.
NPabufpt  abuf_tp   pbr       vdd      vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ p-pair tail, 5 uA from pbr
NPabufp1  abuf_dp1  vctrl     abuf_tp  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ p pair: works from vss up to about 0.3 V
NPabufp2  dmp       dmp       abuf_tp  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nabufn3   abuf_dp1  abuf_dp1  vss      vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ n mirror load of the p pair
Nabufn4   dmp       abuf_dp1  vss      vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nabufnt   abuf_tn   ibcp      vss      vss  nmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ n-pair tail, 5 uA from the ibcp diode
Nabufn1   abuf_dn1  vctrl     abuf_tn  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ n pair: works from about 0.25 V up
Nabufn2   dmp       dmp       abuf_tn  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
NPabufp3  abuf_dn1  abuf_dn1  vdd      vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ p mirror load of the n pair
NPabufp4  dmp       abuf_dn1  vdd      vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cdump  dmp  vss  {50f*c_spread}  $ absorbs the dump current of a phase-error pulse (50 uA x 20 ps = 1 fC: 20 mV)

* wire loads
Cw0    pbr       vss  {cwire}
Cw1    nb        vss  {cwire}
Cw2    nbx       vss  {cwire}
Cw3    enb       vss  {cwire}
Cw4    inj_enb   vss  {cwire}
Cw5    gvp       vss  {cwire}
Cw6    gvp_s     vss  {cwire}
Cw7    gdp       vss  {cwire}
Cw8    gdp_s     vss  {cwire}
Cw9    gvn       vss  {cwire}
Cw10   gvn_s     vss  {cwire}
Cw11   gdn       vss  {cwire}
Cw12   gdn_s     vss  {cwire}
Cw13   tn        vss  {cwire}
Cw14   tp        vss  {cwire}
Cw15   dmp       vss  {cwire}
Cw16   pb        vss  {cwire}
Cw17   x         vss  {cwire}
Cw18   trn       vss  {cwire}
Cw19   trp       vss  {cwire}
Cw20   arep_tp   vss  {cwire}
Cw21   arep_dp1  vss  {cwire}
Cw22   arep_tn   vss  {cwire}
Cw23   arep_dn1  vss  {cwire}
Cw24   abuf_tp   vss  {cwire}
Cw25   abuf_dp1  vss  {cwire}
Cw26   abuf_tn   vss  {cwire}
Cw27   abuf_dn1  vss  {cwire}
Cws0   ndn_x0    vss  {cwire}
Cws1   ndn_x1    vss  {cwire}
Cws2   ndn_x2    vss  {cwire}
Cws3   ndx_x0    vss  {cwire}
Cws4   ndx_x1    vss  {cwire}
Cws5   ndx_x2    vss  {cwire}
Cws6   nsk_x0    vss  {cwire}
Cws7   nsk_x1    vss  {cwire}
Cws8   nsk_x2    vss  {cwire}
Cws9   npsr_x0   vss  {cwire}
Cws10  npsr_x1   vss  {cwire}
Cws11  npsr_x2   vss  {cwire}
Cws12  nrsk_x0   vss  {cwire}
Cws13  nrsk_x1   vss  {cwire}
Cws14  nrsk_x2   vss  {cwire}
Cws15  nprsr_x0  vss  {cwire}
Cws16  nprsr_x1  vss  {cwire}
Cws17  nprsr_x2  vss  {cwire}

.ends cp
