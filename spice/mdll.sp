* luarin-mdll top level: every analog block wired as in the architecture's block diagram.
* Included by the loop bench's deck (not a listed cell: a listed parent would hide its children).
* Ports: ref (the reference from its pad driver), the logic's codes and controls, ck_out (to the ADC's
* sampling switches, 30 fF outside), the comparator flags, and the supplies.
*   n4..n0    divide ratio N = 14..18            b3..b0  ring band (f rises with the code)
*   t5..t0    bias trim on the ring's starving    rstb    divider reset, released at a ref falling edge
*   inj_en    1: MDLL mode (ref edges replace every N-th ring edge); 0: PLL mode (the ring free-runs)
*   cp_en     1: pump and PFD active; 0: PFD held reset, pump sources parked in the dump branch
*   vc_hold   1: vctrl held at vmid through the filter's T-switch
*   cnt_en    1: fcnt counts fb / 4 (retimed to the ring); 0: the count holds   cnt_rst  1: count and ovf cleared
*   c8..c0    fcnt's count, read while stopped     ovf     sticky: the count wrapped (read as counts high)
.subckt mdll ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold
+ cnt_en cnt_rst ck_out hi lo c0 c1 c2 c3 c4 c5 c6 c7 c8 ovf vdd vss
xcore ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold
+ ck_out hi lo fb vdd vss mdll_core
* Ring-cycle counter for the band search: fb / 4 counted while cnt_en is high, held while it is low.
xfcnt fb cnt_en cnt_rst c0 c1 c2 c3 c4 c5 c6 c7 c8 ovf vdd vss fcnt
.ends mdll

* Every block but fcnt, with the ring's output fb brought out. The loop bench runs this with fcnt's input stage
* (fcnt_in) on fb: fcnt is stopped through a lock run and reaches the loop only through that stage.
.subckt mdll_core ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold
+ ck_out hi lo fb vdd vss
* Bias: beta multiplier with start-up; trimmed starving current for the ring, fixed currents elsewhere.
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss bias
* Ring: ref conditioner, hazard-free NAND select mux, five starved inverters, band capacitors behind
* transmission gates.
* refc (the conditioned ref) goes to the divider's ref input so that the conditioner's delay stands in both
* the injection path and the reference's path to the PFD (review finding R1).
xring ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vdd vss vco_ring
* Divider: TSPC count of fb, select window around the N-th edge, fb and refc through identical gates.
xdiv fb refc n0 n1 n2 n3 n4 rstb inj_en sel selb fbg refg vdd vss divider
* Phase detector and pump into the filter; the window comparator watches vctrl and makes vmid.
xpfd refg fbg cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb ibcp cp_en inj_en vctrl vdd vss cp
xlpf vctrl vc_hold inj_en vmid vdd vss lpf
xcmp vctrl ibcmp hi lo vmid vdd vss wincmp
* Duty-cycle corrector, output buffer, and the detector that watches the buffered clock.
xcor ck_ring vcont ck_cor vdd vss dcc_cor
xbuf ck_cor ck_out vdd vss outbuf
xdet ck_out ibdcc vcont vdd vss dcc_det
.ends mdll_core
