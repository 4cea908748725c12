* ==============================================================================
* bias.sp               Beta multiplier, trimmed ring bias and fixed currents
* ==============================================================================

.subckt bias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss

* core
Np1_0  p1_x0  pg   vdd  vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}  $ mirror of the core, 2-stack 12 fins: 12 I0 in each branch, a fin of pg still carries the unit I0
Cp1_w0  p1_x0  vss  {cwire}
Np1_1  n1     pg   p1_x0  vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Np2_0  p2_x0  pg   vdd    vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}  $ diode, equal to the mirror: 12 times the current cuts the core's noise on pg 3.5x
Cp2_w0  p2_x0  vss  {cwire}
Np2_1  pg   pg   p2_x0  vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Nn1    n1   n1   vss    vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}  $ 12 fins, 1 fin a unit
Nn2    pg   n1   rs     vss  nmos_lvt  nfin=48  delvtrand={mc*agauss(0,vt_sigma/sqrt(48),1)}  $ K = 4
Rb   rs   vss  {1125*r_spread}  $ 13.5 kOhm / 12: I0 about 5 uA a unit at tt, rising 40-56 % from -40 to 105 C

* start-up
* st is pulled high by a weak stack while n1 is low, and Nnst then pulls pg down into n1 until n1 conducts.
Npst_0  pst_x0  vss  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ weak 4-stack
Cpst_w0  pst_x0  vss  {cwire}
Npst_1  pst_x1  vss  pst_x0  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cpst_w1  pst_x1  vss  {cwire}
Npst_2  pst_x2  vss  pst_x1  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cpst_w2  pst_x2  vss  {cwire}
Npst_3  st   vss  pst_x2  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nnsn    st   n1   vss     vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ pulls st low once n1 carries current
Nnst    n1   st   pg      vss  nmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}  $ 4 fins for the 12-unit core

* fixed outputs
Npcp_0  pcp_x0  pg   vdd  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ ibcp = 2 I0, pump
Cpcp_w0  pcp_x0  vss  {cwire}
Npcp_1  ibcp    pg   pcp_x0  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Npdc_0  pdc_x0  pg   vdd     vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}  $ ibdcc = 2 I0, duty detector
Cpdc_w0  pdc_x0  vss  {cwire}
Npdc_1  ibdcc   pg   pdc_x0  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Npum_0  pum_x0  pg   vdd     vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ unit line for ibcmp
Cpum_w0  pum_x0  vss  {cwire}
Npum_1  nu      pg   pum_x0  vdd  pmos_lvt  nfin=1   delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nnud    nu      nu   vss     vss  nmos_lvt  nfin=2   delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nnum    pu      nu   vss     vss  nmos_lvt  nfin=2   delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Npud_0  pud_x0  pu   vdd     vdd  pmos_lvt  nfin=26  delvtrand={mc*agauss(0,vt_sigma/sqrt(26),1)}  $ 26 fins: one fin on pu carries I0 / 26
Cpud_w0  pud_x0  vss  {cwire}
Npud_1  pu      pu   pud_x0  vdd  pmos_lvt  nfin=26  delvtrand={mc*agauss(0,vt_sigma/sqrt(26),1)}
Npcm_0  pcm_x0  pu   vdd     vdd  pmos_lvt  nfin=9   delvtrand={mc*agauss(0,vt_sigma/sqrt(9),1)}   $ ibcmp = 9 I0 / 26, about 2 uA
Cpcm_w0  pcm_x0  vss  {cwire}
Npcm_1  ibcmp  pu   pcm_x0  vdd  pmos_lvt  nfin=9  delvtrand={mc*agauss(0,vt_sigma/sqrt(9),1)}

* ring current: a mix that holds the ring's frequency over temperature
* I0 rises 40-56 % from -40 to 105 C and a pmos held on falls about 6 %; eight fins of each: the mix runs
* at 2x ibias into pt, so no step multiplies its noise (was 3.5x). ibias rises 0.4 % from -40 to 105 C at tt
* (4.0 % with the old 285-fin base): drift at fixed codes -2.8..+2.3 % at the corners, +6.5 % at most at
* ff devices on 0.665 V, where the held-on pmos still sets the mix's temperature coefficient.
Npmx_0  pmx_x0  pg   vdd  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ 8 I0
Cpmx_w0  pmx_x0  vss  {cwire}
Npmx_1  nm      pg   pmx_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npct_0  pct_x0  vss  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ held on, 2-stack 8 fins: about 130 uA at tt
Cpct_w0  pct_x0  vss  {cwire}
Npct_1  nm      vss  pct_x0  vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nnmd    nm      nm   vss     vss  nmos_lvt  nfin=32   delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}   $ mix diode, 32 fins: nm at 0.34 V as with 4 fins at 1/8 the current, pct's drain unchanged
Nnmm    pt      nm   vss     vss  nmos_lvt  nfin=32   delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}
Nptd_0  ptd_x0  pt   vdd     vdd  pmos_lvt  nfin=122  delvtrand={mc*agauss(0,vt_sigma/sqrt(122),1)}  $ trim line diode, 122 fins: a fin on pt carries the mix / 122, 5x a fin of old
Cptd_w0  ptd_x0  vss  {cwire}
Nptd_1  pt   pt   ptd_x0  vdd  pmos_lvt  nfin=122  delvtrand={mc*agauss(0,vt_sigma/sqrt(122),1)}

* ibias = base + code units on ptu
* 57 base fins at 5x the current density of a unit: moderate inversion cuts their noise 20 %; the base is
* the 285 units of old, so one code stays at 0.32 % of ibias at code 32, 0.15-0.24 % of f. Denser (29 fins)
* lost 7 % of ibias at ss 105 C, where the pair has 0.18 V across it.
Npbs_0  pbs_x0  pt   vdd  vdd  pmos_lvt  nfin=57  delvtrand={mc*agauss(0,vt_sigma/sqrt(57),1)}  $ base, about 285 units
Cpbs_w0  pbs_x0  vss  {cwire}
Npbs_1  ibias  pt   pbs_x0  vdd  pmos_lvt  nfin=57  delvtrand={mc*agauss(0,vt_sigma/sqrt(57),1)}

* trim unit line
* The ring runs less starved hot, where a code moves f less: the units take 40 % of their current from I0, so
* they rise 17 % against the base from -40 to 105 C and the reach up from code 32 holds 5 % at ss 105 C.
Npuc_0  puc_x0  pg   vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}  $ I0 copy
Cpuc_w0  puc_x0  vss  {cwire}
Npuc_1  nu2     pg   puc_x0  vdd  pmos_lvt  nfin=1   delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Npup_0  pup_x0  pt   vdd     vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}  $ pt copy: 6 fins at 5x density for the 28 of old
Cpup_w0  pup_x0  vss  {cwire}
Npup_1  nu2     pt   pup_x0  vdd  pmos_lvt  nfin=6  delvtrand={mc*agauss(0,vt_sigma/sqrt(6),1)}
Nnud2   nu2     nu2  vss     vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nnum2   ptu     nu2  vss     vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nptu_0  ptu_x0  ptu  vdd     vdd  pmos_lvt  nfin=55  delvtrand={mc*agauss(0,vt_sigma/sqrt(55),1)}  $ 55 fins: a unit is 1/55 of nu2's current, so the largest code step is 0.24 % of f (48 fins: 0.276 % at tt 105 C)
Cptu_w0  ptu_x0  vss  {cwire}
Nptu_1  ptu  ptu  ptu_x0  vdd  pmos_lvt  nfin=55  delvtrand={mc*agauss(0,vt_sigma/sqrt(55),1)}

* trim sources
* t0, t1 and t2 add 1, 2 and 4 fins; t5 t4 t3 decode to a thermometer of seven 8-fin segments (segment k on
* while the upper code is >= k), so the mid-code step 31 -> 32 turns one segment on against seven units off.
Npu0_0  pu0_x0  ptu  vdd  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Cpu0_w0  pu0_x0  vss  {cwire}
Npu0_1  du0     ptu  pu0_x0  vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Npu1_0  pu1_x0  ptu  vdd     vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Cpu1_w0  pu1_x0  vss  {cwire}
Npu1_1  du1     ptu  pu1_x0  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Npu2_0  pu2_x0  ptu  vdd     vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Cpu2_w0  pu2_x0  vss  {cwire}
Npu2_1  du2     ptu  pu2_x0  vdd  pmos_lvt  nfin=4  delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Npg1_0  pg1_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg1_w0  pg1_x0  vss  {cwire}
Npg1_1  dg1     ptu  pg1_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npg2_0  pg2_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg2_w0  pg2_x0  vss  {cwire}
Npg2_1  dg2     ptu  pg2_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npg3_0  pg3_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg3_w0  pg3_x0  vss  {cwire}
Npg3_1  dg3     ptu  pg3_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npg4_0  pg4_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg4_w0  pg4_x0  vss  {cwire}
Npg4_1  dg4     ptu  pg4_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npg5_0  pg5_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg5_w0  pg5_x0  vss  {cwire}
Npg5_1  dg5     ptu  pg5_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npg6_0  pg6_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg6_w0  pg6_x0  vss  {cwire}
Npg6_1  dg6     ptu  pg6_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Npg7_0  pg7_x0  ptu  vdd     vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Cpg7_w0  pg7_x0  vss  {cwire}
Npg7_1  dg7  ptu  pg7_x0  vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}

* trim switches and decode
* One pmos switch a source, driven low by a static gate of at most two inputs: a stack with two floating
* nodes left the operating point unsolvable at ff -40 C.
Niu0p  zu0  t0   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Niu0n  zu0  t0   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsu0   du0  zu0  ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Niu1p  zu1  t1   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Niu1n  zu1  t1   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsu1   du1  zu1  ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Niu2p  zu2  t2   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Niu2n  zu2  t2   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsu2   du2  zu2  ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nz1p1  z1a  t3   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz1p2  z1   y2   z1a    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz1n1  z1   t3   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz1n2  z1   y2   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ny2p   y2   z2   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ny2n   y2   z2   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz2p1  z2a  t4   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz2p2  z2   t5   z2a    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz2n1  z2   t4   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz2n2  z2   t5   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz3p1  z3a  t5   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz3p2  z3   t4   z3a    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz3p3  z3   t3   z3a    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz3n1  z3   t5   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz3n2  z3   t4   z3b    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz3n3  z3b  t3   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz4p1  z4   t5   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz4n1  z4   t5   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz5p1  z5   t5   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz5p2  z5a  t4   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz5p3  z5   t3   z5a    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz5n1  z5   t5   z5b    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz5n2  z5b  t4   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz5n3  z5b  t3   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz6p1  z6   t5   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz6p2  z6   t4   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz6n1  z6   t5   z6a    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz6n2  z6a  t4   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz7p1  z7   t3   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz7p2  z7   y6   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz7n1  z7   t3   z7a    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nz7n2  z7a  y6   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ny6p   y6   z6   vdd    vdd  pmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Ny6n   y6   z6   vss    vss  nmos_lvt  nfin=1  delvtrand={mc*agauss(0,vt_sigma/sqrt(1),1)}
Nsg1   dg1  z1   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nsg2   dg2  z2   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nsg3   dg3  z3   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nsg4   dg4  z4   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nsg5   dg5  z5   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nsg6   dg6  z6   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}
Nsg7   dg7  z7   ibias  vdd  pmos_lvt  nfin=2  delvtrand={mc*agauss(0,vt_sigma/sqrt(2),1)}

* wire loads
Cw_n1     n1     vss  {cwire}
Cw_pg     pg     vss  {cwire}
Cw_rs     rs     vss  {cwire}
Cw_st     st     vss  {cwire}
Cw_nu     nu     vss  {cwire}
Cw_pu     pu     vss  {cwire}
Cw_ibias  ibias  vss  {cwire}
Cw_ibcp   ibcp   vss  {cwire}
Cw_ibdcc  ibdcc  vss  {cwire}
Cw_ibcmp  ibcmp  vss  {cwire}
Cw_zu0    zu0    vss  {cwire}
Cw_zu1    zu1    vss  {cwire}
Cw_zu2    zu2    vss  {cwire}
Cw_z1a    z1a    vss  {cwire}
Cw_z1     z1     vss  {cwire}
Cw_y2     y2     vss  {cwire}
Cw_z2a    z2a    vss  {cwire}
Cw_z2     z2     vss  {cwire}
Cw_z3a    z3a    vss  {cwire}
Cw_z3b    z3b    vss  {cwire}
Cw_z3     z3     vss  {cwire}
Cw_z4     z4     vss  {cwire}
Cw_z5a    z5a    vss  {cwire}
Cw_z5b    z5b    vss  {cwire}
Cw_z5     z5     vss  {cwire}
Cw_z6     z6     vss  {cwire}
Cw_z6a    z6a    vss  {cwire}
Cw_z7     z7     vss  {cwire}
Cw_z7a    z7a    vss  {cwire}
Cw_y6     y6     vss  {cwire}
Cw_du0    du0    vss  {cwire}
Cw_du1    du1    vss  {cwire}
Cw_du2    du2    vss  {cwire}
Cw_dg1    dg1    vss  {cwire}
Cw_dg2    dg2    vss  {cwire}
Cw_dg3    dg3    vss  {cwire}
Cw_dg4    dg4    vss  {cwire}
Cw_dg5    dg5    vss  {cwire}
Cw_dg6    dg6    vss  {cwire}
Cw_dg7    dg7    vss  {cwire}
Cw_nm     nm     vss  {cwire}
Cw_pt     pt     vss  {cwire}
Cw_nu2    nu2    vss  {cwire}
Cw_ptu    ptu    vss  {cwire}

.ends bias
