* ==============================================================================
* pfd.sp                Tristate NAND phase-frequency detector, delayed reset
* ==============================================================================
* Each side is a rising-edge D flip-flop of six NAND gates, D tied high, with an active-low clear:
*   n1 = nand(n4,n2)   n2 = nand(n1,clk,clrb)   n3 = nand(n2,clk,n4)   n4 = nand(n3,clrb)
*   q  = nand(n2,qb)   qb = nand(q,n3,clrb)

.subckt pfd refg fbg en up upb dn dnb vdd vss

* sizes
* A delay difference between the up and dn paths reaches the pump one for one as static offset. Gates of
* 1 fin and output stages of 2 read 2.0 and 1.2 ps sigma in the pump bench's mismatch decks, so every device
* is 8 times that size, except the two clock inputs of each clocked gate (4 fins), which hold refg's and
* fbg's load at 16 fins, and q's pull-up from n2 (16 fins, below).
* Threshold sensitivities (one device at a time, ff_m40c): the PFD's devices sum to 0.54 ps sigma of the
* pump + PFD balance against 1.06 ps for the pump's source stacks. Largest: q's pull-up from n2 (0.26 ps a
* sigma at 8 fins) and the clock input of n2's pull-down (0.22 ps at 4 fins).

* reference side, clocked by refg
Nr1pa  rn1    rn4   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ flip-flop gate, 8 fins (matching)
Nr1pb  rn1    rn2   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr1na  rn1    rn4   r1_s   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr1nb  r1_s   rn2   vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr2pa  rn2    rn1   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ falls at the clock edge: sets q
Nr2pb  rn2    refg  vdd    vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ clock input, 4 fins: half the gate's other devices, to keep refg's and fbg's load at 16 fins
Nr2pc  rn2    clrb  vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr2na  rn2    rn1   r2_s1  vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr2nb  r2_s1  refg  r2_s2  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nr2nc  r2_s2  clrb  vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr3pa  rn3    rn2   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ holds the lock-out until the clock falls
Nr3pb  rn3    refg  vdd    vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nr3pc  rn3    rn4   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr3na  rn3    rn2   r3_s1  vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr3nb  r3_s1  refg  r3_s2  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nr3nc  r3_s2  rn4   vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr4pa  rn4    rn3   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr4pb  rn4    clrb  vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr4na  rn4    rn3   r4_s   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr4nb  r4_s   clrb  vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr5pa  rq     rn2   vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ output latch: q holds while the clock is low; 16 fins: sets q on the clock edge into 48 fins of gate
Nr5pb  rq     rqb   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr5na  rq     rn2   r5_s   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr5nb  r5_s   rqb   vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nr6pa  rqb    rq    vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ qb: 16 fins, twice the flip-flop gates, drive the output stage with edges short against the reset pulse
Nr6pb  rqb    rn3   vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nr6pc  rqb    clrb  vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nr6na  rqb    rq    r6_s1  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nr6nb  r6_s1  rn3   r6_s2  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nr6nc  r6_s2  clrb  vss    vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}

* up and upb from qb (it clears one gate after clrb) through one buffer inverter (qn), then
* with equal delay, an always-on transmission gate against an inverter: the pump's switches cross together
Nrip   rqn  rqb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ isolates qb from the output stages; sized so qn swings rail to rail within the reset pulse
Nrin   rqn  rqb  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nrtn   rqt  vdd  rqn  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ always-on transmission gate: matches the inverter's delay on the up side
Nrtp   rqt  vss  rqn  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nrap   rqa  rqn  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ first stage of up, as strong as the transmission gate
Nran   rqa  rqn  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nrop   up   rqa  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ drives the pump's 4-fin steering gates: up
Nron   up   rqa  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nrobp  upb  rqt  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ complement, same drive: upb
Nrobn  upb  rqt  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}

* feedback side, clocked by fbg
Nf1pa  fn1    fn4   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ flip-flop gate, 8 fins (matching)
Nf1pb  fn1    fn2   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf1na  fn1    fn4   f1_s   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf1nb  f1_s   fn2   vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf2pa  fn2    fn1   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ falls at the clock edge: sets q
Nf2pb  fn2    fbg   vdd    vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ clock input, 4 fins: half the gate's other devices, to keep refg's and fbg's load at 16 fins
Nf2pc  fn2    clrb  vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf2na  fn2    fn1   f2_s1  vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf2nb  f2_s1  fbg   f2_s2  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nf2nc  f2_s2  clrb  vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf3pa  fn3    fn2   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}   $ holds the lock-out until the clock falls
Nf3pb  fn3    fbg   vdd    vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nf3pc  fn3    fn4   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf3na  fn3    fn2   f3_s1  vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf3nb  f3_s1  fbg   f3_s2  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Nf3nc  f3_s2  fn4   vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf4pa  fn4    fn3   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf4pb  fn4    clrb  vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf4na  fn4    fn3   f4_s   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf4nb  f4_s   clrb  vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf5pa  fq     fn2   vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ output latch: q holds while the clock is low; 16 fins: sets q on the clock edge into 48 fins of gate
Nf5pb  fq     fqb   vdd    vdd  pmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf5na  fq     fn2   f5_s   vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf5nb  f5_s   fqb   vss    vss  nmos_lvt  nfin=8   delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nf6pa  fqb    fq    vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ qb: 16 fins, twice the flip-flop gates, drive the output stage with edges short against the reset pulse
Nf6pb  fqb    fn3   vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nf6pc  fqb    clrb  vdd    vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nf6na  fqb    fq    f6_s1  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nf6nb  f6_s1  fn3   f6_s2  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nf6nc  f6_s2  clrb  vss    vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}

* dn and dnb from qb (it clears one gate after clrb) through one buffer inverter (qn), then
* with equal delay, an always-on transmission gate against an inverter: the pump's switches cross together
Nfip   fqn  fqb  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ isolates qb from the output stages; sized so qn swings rail to rail within the reset pulse
Nfin   fqn  fqb  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nftn   fqt  vdd  fqn  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ always-on transmission gate: matches the inverter's delay on the dn side
Nftp   fqt  vss  fqn  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nfap   fqa  fqn  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ first stage of dn, as strong as the transmission gate
Nfan   fqa  fqn  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nfop   dn   fqa  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ drives the pump's 4-fin steering gates: dn
Nfon   dn   fqa  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}
Nfobp  dnb  fqt  vdd  vdd  pmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ complement, same drive: dnb
Nfobn  dnb  fqt  vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}

* reset: rb falls when both q are high; an even inverter chain sets the reset pulse (15-30 ps)
* en = 0 (cp_en) holds both flip-flops cleared, so no stale up or dn outlasts a held divider into the
* first compare. The first delay stage is a NAND of rb and en.
* With two stages the pulse read 10.8 ps at ff_m40c and 19.6 ps at ss_105c; two more inverters (4 and 12
* fins) add about 5.6 ps at ff and 8 ps at ss. Each added ps lets 1/17 more of the pump's up/down mismatch
* through, so the pulse stays near the bottom of the range at the fastest corner.
Nrspa  rb    rq   vdd   vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ reset detect
Nrspb  rb    fq   vdd   vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nrsna  rb    rq   rs_s  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Nrsnb  rs_s  fq   vss   vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Ndl1p  d1    rb   vdd   vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ delay stage 1 (NAND with en), 8 fins like the flip-flop gates
Ndl1q  d1    en   vdd   vdd  pmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ en = 0 holds d1 high: both flip-flops cleared
Ndl1n  d1    rb   dl_s  vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}
Ndl1m  dl_s  en   vss   vss  nmos_lvt  nfin=8  delvtrand={mc*agauss(0,vt_sigma/sqrt(8),1)}  $ series enable
Cw44  dl_s  vss  {cwire}
Ndl2p  d2    d1   vdd  vdd  pmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}   $ delay stage 2, 4 fins: its small drive into stage 3 sets most of the added delay
Ndl2n  d2    d1   vss  vss  nmos_lvt  nfin=4   delvtrand={mc*agauss(0,vt_sigma/sqrt(4),1)}
Ndl3p  d3    d2   vdd  vdd  pmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}  $ delay stage 3, 12 fins: drives the 48-fin clrb driver at a fan-out of two
Ndl3n  d3    d2   vss  vss  nmos_lvt  nfin=12  delvtrand={mc*agauss(0,vt_sigma/sqrt(12),1)}
Ndl4p  clrb  d3   vdd  vdd  pmos_lvt  nfin=32  delvtrand={mc*agauss(0,vt_sigma/sqrt(32),1)}  $ delay stage 4: ends the reset
Ndl4n  clrb  d3   vss  vss  nmos_lvt  nfin=16  delvtrand={mc*agauss(0,vt_sigma/sqrt(16),1)}  $ delay stage 4: its pull-down sets clrb's fall into the six clear inputs

* wire loads
Cw0   rn1    vss  {cwire}
Cw1   rn2    vss  {cwire}
Cw2   rn3    vss  {cwire}
Cw3   rn4    vss  {cwire}
Cw4   rq     vss  {cwire}
Cw5   rqb    vss  {cwire}
Cw6   r1_s   vss  {cwire}
Cw7   r2_s1  vss  {cwire}
Cw8   r2_s2  vss  {cwire}
Cw9   r3_s1  vss  {cwire}
Cw10  r3_s2  vss  {cwire}
Cw11  r4_s   vss  {cwire}
Cw12  r5_s   vss  {cwire}
Cw13  r6_s1  vss  {cwire}
Cw14  r6_s2  vss  {cwire}
Cw15  up     vss  {cwire}
Cw16  upb    vss  {cwire}
Cw17  rqa    vss  {cwire}
Cw18  rqt    vss  {cwire}
Cw19  rqn    vss  {cwire}
Cw20  fn1    vss  {cwire}
Cw21  fn2    vss  {cwire}
Cw22  fn3    vss  {cwire}
Cw23  fn4    vss  {cwire}
Cw24  fq     vss  {cwire}
Cw25  fqb    vss  {cwire}
Cw26  f1_s   vss  {cwire}
Cw27  f2_s1  vss  {cwire}
Cw28  f2_s2  vss  {cwire}
Cw29  f3_s1  vss  {cwire}
Cw30  f3_s2  vss  {cwire}
Cw31  f4_s   vss  {cwire}
Cw32  f5_s   vss  {cwire}
Cw33  f6_s1  vss  {cwire}
Cw34  f6_s2  vss  {cwire}
Cw35  dn     vss  {cwire}
Cw36  dnb    vss  {cwire}
Cw37  fqa    vss  {cwire}
Cw38  fqt    vss  {cwire}
Cw39  fqn    vss  {cwire}
Cw40  d1     vss  {cwire}
Cw41  clrb   vss  {cwire}
Cw42  rb     vss  {cwire}
Cw43  rs_s   vss  {cwire}
Cw45  d2     vss  {cwire}
Cw46  d3     vss  {cwire}

* up, upb, dn, dnb run to the pump, a route between blocks: about 1 fF each (c_spread) beside the local
* cwire. With cwire alone the 16-fin output inverters (sized for matching) drove 4-fin gates and overshot
* vdd by 43 mV at ff_m40c; loop decks there stopped on "timestep too small" at the reset.
Crt_up   up   vss  {1f*c_spread}
Crt_upb  upb  vss  {1f*c_spread}
Crt_dn   dn   vss  {1f*c_spread}
Crt_dnb  dnb  vss  {1f*c_spread}

.ends pfd
