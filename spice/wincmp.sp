* ==============================================================================
* wincmp.sp             Window comparator on vctrl, ladder-set hysteresis
* ==============================================================================

.subckt wincmp vctrl ibcmp hi lo vmid vdd vss

* ladder, vss to vdd: VL-delta | VL+delta | vmid | VH-delta | VH+delta
* 140 kOhm at 5 uA sets VL = 0.30*vdd, vmid = 0.45*vdd and VH = 0.60*vdd. Each comparator's output picks
* one tap of its pair (delta = 7.5 mV at 0.7 V), so the 15 mV of hysteresis is set by resistor ratios
* rather than by device gains.
Rl1  vss   rlm   {40.5k*r_spread}  $ VL - delta = 0.2893*vdd
Rl2  rlm   rlp   {3k*r_spread}     $ 2*delta: hysteresis of lo
Rl3  rlp   vmid  {19.5k*r_spread}  $ VL + delta to vmid = 0.45*vdd
Rl4  vmid  rhm   {19.5k*r_spread}  $ vmid to VH - delta
Rl5  rhm   rhp   {3k*r_spread}     $ 2*delta: hysteresis of hi
Rl6  rhp   vdd   {54.5k*r_spread}  $ VH + delta = 0.6107*vdd to vdd

* bias
* ibcmp (2 uA from the bias block) enters Nb. Every mirror is degenerated, because at 0.5 uA a fin it runs
* below threshold, where an undegenerated copy has about 60 % current sigma a fin: 0.05 V in the bias and
* tail mirrors, whose copies need headroom more than accuracy, 0.1 V in the loads, whose mismatch is offset.
Nb    ibcmp  ibcmp  nbs   vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ ibcmp diode, 2 uA
Rb    nbs    vss    {25k*r_spread}
Nbp   pbias  ibcmp  nbps  vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 2 uA into the p diode
Rbp   nbps   vss    {25k*r_spread}
NPbp  pbias  pbias  pbps  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ p diode: lo tail and lo second stage
Rpbp  vdd    pbps   {25k*r_spread}

* hi: n-input pair, vctrl against rh (VH+delta while hi = 0, VH-delta while hi = 1)
* The pair's drains sit a load Vsg and 0.1 V of degeneration under vdd, its sources a Vgs under VH. slvt
* loads (32 fins) leave the pair 0.15-0.24 V of Vds and the tail 0.13-0.31 V at VH +- delta, at every corner,
* both temperature ends and 0.665-0.735 V; lvt loads of 8 fins left 0.10 V at ff, 105 C, 0.665 V. 8 uA in
* the tail, four times the first sizing, to shorten the first stage's lag behind a moving vctrl.
Nht   htl    ibcmp  hts   vss  nmos_lvt   nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}   $ hi tail, 8 uA
Rht   hts    vss    {6.25k*r_spread}
Nh1   ha     vctrl  htl   vss  nmos_lvt   nfin=128  delvtrand={mc*agauss(0,vt_sigma/sqrt(128),1)}  $ 2.5 mV sigma a pair
Nh2   ho1    rh     htl   vss  nmos_lvt   nfin=128  delvtrand={mc*agauss(0,vt_sigma/sqrt(128),1)}
NPh3  ha     ha     hsa   vdd  pmos_slvt  nfin=32   delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}   $ load diode: 5 mV sigma a pair, cut about 3x by its degeneration
Rh3   vdd    hsa    {25k*r_spread}  $ 0.1 V at 4 uA
NPh4  ho1    ha     hsb   vdd  pmos_slvt  nfin=32   delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}
Rh4   vdd    hsb    {25k*r_spread}

* hi second stage: a half copy of the load (2 uA, 0.1 V), so that ho1 sits at ha at the trip point
NPh5  ho2    ho1    hsc   vdd  pmos_slvt  nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Rh5   vdd    hsc    {50k*r_spread}
Nh6   ho2    ibcmp  h6s   vss  nmos_lvt   nfin=4    delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}    $ 2 uA sink: ho2 falls as vctrl passes rh
Rh6   h6s    vss    {25k*r_spread}
NPhi1 hi     ho2    vdd   vdd  pmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nhi1  hi     ho2    vss   vss  nmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
NPhi2 hib    hi     vdd   vdd  pmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nhi2  hib    hi     vss   vss  nmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}

* tap select for hi: rh = rhp through Rhs while hi = 0; NPhs pulls it to rhm while hi = 1
* One switch against 200 kOhm instead of a switch to each tap: with a switch closed onto a tap and no current
* through it, ngspice found no DC operating point just past the trip point. 1 MOhm let the pair's gate
* capacitance drag rh after a moving vctrl (4 mV late at 0.075 mV/ns). 16 fins keep the switch a few % of
* 200 kOhm. p switch: at 0.6 vdd it has 0.39 V of drive at 0.665 V, an n switch 0.26 V.
Rhs   rh     rhp    {200k*r_spread}
NPhs  rh     hib    rhm   vdd  pmos_lvt   nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}

* lo: p-input pair, vctrl against rl (VL-delta while lo = 0, VL+delta while lo = 1)
* The pair's drains sit a load Vgs and 0.1 V of degeneration over vss, its sources a Vsg over VL. An lvt
* pair over 8-fin lvt loads had no Vds left at ss, 105 C. An rvt pair (higher Vsg) over 32-fin slvt loads
* (lower Vgs) leaves it 0.12-0.25 V and the tail 0.13-0.33 V at VL +- delta, at every corner, both
* temperature ends and 0.665-0.735 V. 8 uA in the tail, as for hi.
NPlt  ltl    pbias  lts   vdd  pmos_lvt   nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}   $ lo tail, 8 uA
Rlt   vdd    lts    {6.25k*r_spread}
NPl1  la     vctrl  ltl   vdd  pmos_rvt   nfin=128  delvtrand={mc*agauss(0,vt_sigma/sqrt(128),1)}  $ 2.5 mV sigma a pair
NPl2  lo1    rl     ltl   vdd  pmos_rvt   nfin=128  delvtrand={mc*agauss(0,vt_sigma/sqrt(128),1)}
Nl3   la     la     lsa   vss  nmos_slvt  nfin=32   delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}   $ load diode, as the hi load
Rl7   lsa    vss    {25k*r_spread}  $ 0.1 V at 4 uA
Nl4   lo1    la     lsb   vss  nmos_slvt  nfin=32   delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}
Rl8   lsb    vss    {25k*r_spread}

* lo second stage: a half copy of the load, as for hi
Nl5   lo2    lo1    lsc   vss  nmos_slvt  nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Rl9   lsc    vss    {50k*r_spread}
NPl6  lo2    pbias  l6s   vdd  pmos_lvt   nfin=4    delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}    $ 2 uA source: lo2 rises as vctrl falls below rl
Rl6s  vdd    l6s    {25k*r_spread}
NPlo1 lob    lo2    vdd   vdd  pmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nlo1  lob    lo2    vss   vss  nmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
NPlo2 lo     lob    vdd   vdd  pmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nlo2  lo     lob    vss   vss  nmos_lvt   nfin=1    delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}

* tap select for lo: rl = rlm through Rls while lo = 0; Nls pulls it to rlp while lo = 1
Rls   rl     rlm    {200k*r_spread}
Nls   rl     lo     rlp   vss  nmos_lvt   nfin=16   delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}

* tap, second-stage and flag nodes
* Deliberate capacitance on the hysteresis loop past the first stage, so that its snap takes 1-5 ns instead
* of a few ps: with the gates alone (0.3-1 fF) a flag switched within one simulator step, ngspice's Newton
* solve failed there and the run stopped (timestep too small). The flags are read once a reference cycle at
* most.
Crh   rh     vss    {10f*c_spread}  $ 2-5 ns against the 200 kOhm
Crl   rl     vss    {10f*c_spread}
Cho2  ho2    vss    {20f*c_spread}  $ 2 uA: 0.1 V/ns
Clo2  lo2    vss    {20f*c_spread}
Cfh   hi     vss    {50f*c_spread}  $ 1-fin inverters: about 1 ns edges
Cfhb  hib    vss    {50f*c_spread}
Cfl   lo     vss    {50f*c_spread}
Cflb  lob    vss    {50f*c_spread}

* wire loads
Cw0   rlm    vss  {cwire}
Cw1   rlp    vss  {cwire}
Cw2   vmid   vss  {cwire}
Cw3   rhm    vss  {cwire}
Cw4   rhp    vss  {cwire}
Cw5   pbias  vss  {cwire}
Cw6   hi     vss  {cwire}
Cw7   hib    vss  {cwire}
Cw8   htl    vss  {cwire}
Cw9   ha     vss  {cwire}
Cw10  ho1    vss  {cwire}
Cw11  hsa    vss  {cwire}
Cw12  hsb    vss  {cwire}
Cw13  hsc    vss  {cwire}
Cw14  ho2    vss  {cwire}
Cw15  rh     vss  {cwire}
Cw16  lob    vss  {cwire}
Cw17  lo     vss  {cwire}
Cw18  ltl    vss  {cwire}
Cw19  la     vss  {cwire}
Cw20  lo1    vss  {cwire}
Cw21  lsa    vss  {cwire}
Cw22  lsb    vss  {cwire}
Cw23  lsc    vss  {cwire}
Cw24  lo2    vss  {cwire}
Cw25  rl     vss  {cwire}
Cwb   ibcmp  vss  {cwire}
Cwd0  nbs    vss  {cwire}
Cwd1  nbps   vss  {cwire}
Cwd2  pbps   vss  {cwire}
Cwd3  hts    vss  {cwire}
Cwd4  h6s    vss  {cwire}
Cwd5  lts    vss  {cwire}
Cwd6  l6s    vss  {cwire}

.ends wincmp
