* ==============================================================================
* mdll.sp               Top level: every analog block wired
* ==============================================================================
* Included by the loop bench's deck, not listed as a cell, because a listed parent would hide its children.

.subckt mdll ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold
+ cnt_en cnt_rst ck_out hi lo pe_early pe_late c0 c1 c2 c3 c4 c5 c6 c7 c8 ovf vdd vss

xcore  ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold
+      ck_out hi lo fb pe_early pe_late vdd vss  mdll_core

* ring-cycle counter for the band search
xfcnt  fb cnt_en cnt_rst c0 c1 c2 c3 c4 c5 c6 c7 c8 ovf vdd vss  fcnt

.ends mdll

* ------------------------------------------------------------------------------
* every block but fcnt, with fb brought out
* ------------------------------------------------------------------------------
* The loop bench runs this core with fcnt's input stage (fcnt_in) on fb, because fcnt is stopped through a
* lock run and reaches the loop only through that stage.

.subckt mdll_core ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold
+ ck_out hi lo fb pe_early pe_late vdd vss

* bias
xbias  t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd vss                   bias

* ring
* refc goes to the divider's ref input, so the conditioner's delay stands in both the injection path and
* the reference's path to the PFD.
xring  ref sel selb vctrl ibias b0 b1 b2 b3 fb refc ck_ring vdd vss        vco_ring

* divider
xdiv   fb refc n0 n1 n2 n3 n4 rstb inj_en sel selb fbg refg vdd vss       divider

* phase detector, phase window flops, pump, filter, window comparator
xpfd   refg fbg cp_en up upb dn dnb vdd vss                                pfd
xpwin  refg fbg cp_en pe_early pe_late vdd vss                            pwin
xcp    up upb dn dnb ibcp cp_en inj_en vctrl vdd vss                       cp
xlpf   vctrl vc_hold inj_en vmid vdd vss                                   lpf
xcmp   vctrl ibcmp hi lo vmid vdd vss                                      wincmp

* duty-cycle corrector, output buffer, duty detector
xcor   ck_ring vcont ck_cor vdd vss                                        dcc_cor
xbuf   ck_cor ck_out vdd vss                                               outbuf
xdet   ck_out ibdcc vcont vdd vss                                          dcc_det

.ends mdll_core
