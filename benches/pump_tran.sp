* ==============================================================================
* pump_tran.sp          Pump bench: pfd and cp, one skew a cycle
* ==============================================================================
* corner.spice: the corner header; cells.spice: pfd, cp
* stim.inc: refg's and fbg's PWL sources, from benches/pump.py (one 4 ns cycle a skew)
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.include cells.spice
* noopiter: straight to gmin stepping; at ss devices and -40 C the plain Newton iterations left the operating
* point where gmin and source stepping failed ("trouble with node ibcp", ngspice exited 1)
.options method=trap noopiter

* ------------------------------------------------------------------------------
* bench driver
* ------------------------------------------------------------------------------
* two inverters from an ideal source
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=2 delvtrand=0
Cm m vss {cwire}
Cout out vss {cwire}
.ends bdrv

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------
.param mc=0
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
* ideal 10 uA into the pump's diode: stands in for the bias block's pmos mirror output
Ibcp vddd ibcp 1e-05
* refg and fbg: ideal PWL clocks through bench drivers
.include stim.inc
Xdr refs refg vdd 0 bdrv
Xdf fbs fbg vdd 0 bdrv
* MDLL mode, vctrl held at 0.45 vdd
Ven en 0 {vdd}
Vinj inj_en 0 {vdd}
Vvc vctrl 0 {0.45*vdd}

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
Xpfd refg fbg vddd up upb dn dnb vddd 0 pfd
Xcp up upb dn dnb ibcp en inj_en vctrl vddd 0 cp
* the phase window flops beside the PFD load refg and fbg as in the loop; their flops held cleared (en low) so that
* the operating point has one solution (with en high it failed at ss, -40 C, 0.665 V); the input stages still switch
Xpw refg fbg 0 pe_e pe_l vddd 0 pwin

* ------------------------------------------------------------------------------
* run and measures
* ------------------------------------------------------------------------------
* per measured cycle: up and dn edges, refg and fbg edges, and the charge into vctrl from 500 ps before
* its ref edge to 500 ps before the next (the first cycle only starts the flip-flops)
* upw, dnw, skw: the up and dn widths and the refg-to-fbg skew as one measure each. An edge time 40 ns in
* prints on a 0.1 ps grid (six digits): at ss, -40 C and 0.665 V the up width at -20 ps read 15.0 ps as a
* difference of two edges and is 14.96 ps.
.tran 1p 49000p
.meas tran ur1 when v(up)={vdd/2} rise=1 td=4500.0p
.meas tran uf1 when v(up)={vdd/2} fall=1 td=4500.0p
.meas tran dr1 when v(dn)={vdd/2} rise=1 td=4500.0p
.meas tran df1 when v(dn)={vdd/2} fall=1 td=4500.0p
.meas tran rr1 when v(refg)={vdd/2} rise=1 td=4500.0p
.meas tran fr1 when v(fbg)={vdd/2} rise=1 td=4500.0p
.meas tran q1 integ i(Vvc) from=4500.0p to=8500.0p
.meas tran upw1 trig v(up) val={vdd/2} rise=1 td=4500.0p targ v(up) val={vdd/2} fall=1 td=4500.0p
.meas tran dnw1 trig v(dn) val={vdd/2} rise=1 td=4500.0p targ v(dn) val={vdd/2} fall=1 td=4500.0p
.meas tran skw1 trig v(refg) val={vdd/2} rise=1 td=4500.0p targ v(fbg) val={vdd/2} rise=1 td=4500.0p
.meas tran ur2 when v(up)={vdd/2} rise=1 td=8500.0p
.meas tran uf2 when v(up)={vdd/2} fall=1 td=8500.0p
.meas tran dr2 when v(dn)={vdd/2} rise=1 td=8500.0p
.meas tran df2 when v(dn)={vdd/2} fall=1 td=8500.0p
.meas tran rr2 when v(refg)={vdd/2} rise=1 td=8500.0p
.meas tran fr2 when v(fbg)={vdd/2} rise=1 td=8500.0p
.meas tran q2 integ i(Vvc) from=8500.0p to=12500.0p
.meas tran upw2 trig v(up) val={vdd/2} rise=1 td=8500.0p targ v(up) val={vdd/2} fall=1 td=8500.0p
.meas tran dnw2 trig v(dn) val={vdd/2} rise=1 td=8500.0p targ v(dn) val={vdd/2} fall=1 td=8500.0p
.meas tran skw2 trig v(refg) val={vdd/2} rise=1 td=8500.0p targ v(fbg) val={vdd/2} rise=1 td=8500.0p
.meas tran ur3 when v(up)={vdd/2} rise=1 td=12500.0p
.meas tran uf3 when v(up)={vdd/2} fall=1 td=12500.0p
.meas tran dr3 when v(dn)={vdd/2} rise=1 td=12500.0p
.meas tran df3 when v(dn)={vdd/2} fall=1 td=12500.0p
.meas tran rr3 when v(refg)={vdd/2} rise=1 td=12500.0p
.meas tran fr3 when v(fbg)={vdd/2} rise=1 td=12500.0p
.meas tran q3 integ i(Vvc) from=12500.0p to=16500.0p
.meas tran upw3 trig v(up) val={vdd/2} rise=1 td=12500.0p targ v(up) val={vdd/2} fall=1 td=12500.0p
.meas tran dnw3 trig v(dn) val={vdd/2} rise=1 td=12500.0p targ v(dn) val={vdd/2} fall=1 td=12500.0p
.meas tran skw3 trig v(refg) val={vdd/2} rise=1 td=12500.0p targ v(fbg) val={vdd/2} rise=1 td=12500.0p
.meas tran ur4 when v(up)={vdd/2} rise=1 td=16500.0p
.meas tran uf4 when v(up)={vdd/2} fall=1 td=16500.0p
.meas tran dr4 when v(dn)={vdd/2} rise=1 td=16500.0p
.meas tran df4 when v(dn)={vdd/2} fall=1 td=16500.0p
.meas tran rr4 when v(refg)={vdd/2} rise=1 td=16500.0p
.meas tran fr4 when v(fbg)={vdd/2} rise=1 td=16500.0p
.meas tran q4 integ i(Vvc) from=16500.0p to=20500.0p
.meas tran upw4 trig v(up) val={vdd/2} rise=1 td=16500.0p targ v(up) val={vdd/2} fall=1 td=16500.0p
.meas tran dnw4 trig v(dn) val={vdd/2} rise=1 td=16500.0p targ v(dn) val={vdd/2} fall=1 td=16500.0p
.meas tran skw4 trig v(refg) val={vdd/2} rise=1 td=16500.0p targ v(fbg) val={vdd/2} rise=1 td=16500.0p
.meas tran ur5 when v(up)={vdd/2} rise=1 td=20500.0p
.meas tran uf5 when v(up)={vdd/2} fall=1 td=20500.0p
.meas tran dr5 when v(dn)={vdd/2} rise=1 td=20500.0p
.meas tran df5 when v(dn)={vdd/2} fall=1 td=20500.0p
.meas tran rr5 when v(refg)={vdd/2} rise=1 td=20500.0p
.meas tran fr5 when v(fbg)={vdd/2} rise=1 td=20500.0p
.meas tran q5 integ i(Vvc) from=20500.0p to=24500.0p
.meas tran upw5 trig v(up) val={vdd/2} rise=1 td=20500.0p targ v(up) val={vdd/2} fall=1 td=20500.0p
.meas tran dnw5 trig v(dn) val={vdd/2} rise=1 td=20500.0p targ v(dn) val={vdd/2} fall=1 td=20500.0p
.meas tran skw5 trig v(refg) val={vdd/2} rise=1 td=20500.0p targ v(fbg) val={vdd/2} rise=1 td=20500.0p
.meas tran ur6 when v(up)={vdd/2} rise=1 td=24500.0p
.meas tran uf6 when v(up)={vdd/2} fall=1 td=24500.0p
.meas tran dr6 when v(dn)={vdd/2} rise=1 td=24500.0p
.meas tran df6 when v(dn)={vdd/2} fall=1 td=24500.0p
.meas tran rr6 when v(refg)={vdd/2} rise=1 td=24500.0p
.meas tran fr6 when v(fbg)={vdd/2} rise=1 td=24500.0p
.meas tran q6 integ i(Vvc) from=24500.0p to=28500.0p
.meas tran upw6 trig v(up) val={vdd/2} rise=1 td=24500.0p targ v(up) val={vdd/2} fall=1 td=24500.0p
.meas tran dnw6 trig v(dn) val={vdd/2} rise=1 td=24500.0p targ v(dn) val={vdd/2} fall=1 td=24500.0p
.meas tran skw6 trig v(refg) val={vdd/2} rise=1 td=24500.0p targ v(fbg) val={vdd/2} rise=1 td=24500.0p
.meas tran ur7 when v(up)={vdd/2} rise=1 td=28500.0p
.meas tran uf7 when v(up)={vdd/2} fall=1 td=28500.0p
.meas tran dr7 when v(dn)={vdd/2} rise=1 td=28500.0p
.meas tran df7 when v(dn)={vdd/2} fall=1 td=28500.0p
.meas tran rr7 when v(refg)={vdd/2} rise=1 td=28500.0p
.meas tran fr7 when v(fbg)={vdd/2} rise=1 td=28500.0p
.meas tran q7 integ i(Vvc) from=28500.0p to=32500.0p
.meas tran upw7 trig v(up) val={vdd/2} rise=1 td=28500.0p targ v(up) val={vdd/2} fall=1 td=28500.0p
.meas tran dnw7 trig v(dn) val={vdd/2} rise=1 td=28500.0p targ v(dn) val={vdd/2} fall=1 td=28500.0p
.meas tran skw7 trig v(refg) val={vdd/2} rise=1 td=28500.0p targ v(fbg) val={vdd/2} rise=1 td=28500.0p
.meas tran ur8 when v(up)={vdd/2} rise=1 td=32500.0p
.meas tran uf8 when v(up)={vdd/2} fall=1 td=32500.0p
.meas tran dr8 when v(dn)={vdd/2} rise=1 td=32500.0p
.meas tran df8 when v(dn)={vdd/2} fall=1 td=32500.0p
.meas tran rr8 when v(refg)={vdd/2} rise=1 td=32500.0p
.meas tran fr8 when v(fbg)={vdd/2} rise=1 td=32500.0p
.meas tran q8 integ i(Vvc) from=32500.0p to=36500.0p
.meas tran upw8 trig v(up) val={vdd/2} rise=1 td=32500.0p targ v(up) val={vdd/2} fall=1 td=32500.0p
.meas tran dnw8 trig v(dn) val={vdd/2} rise=1 td=32500.0p targ v(dn) val={vdd/2} fall=1 td=32500.0p
.meas tran skw8 trig v(refg) val={vdd/2} rise=1 td=32500.0p targ v(fbg) val={vdd/2} rise=1 td=32500.0p
.meas tran ur9 when v(up)={vdd/2} rise=1 td=36500.0p
.meas tran uf9 when v(up)={vdd/2} fall=1 td=36500.0p
.meas tran dr9 when v(dn)={vdd/2} rise=1 td=36500.0p
.meas tran df9 when v(dn)={vdd/2} fall=1 td=36500.0p
.meas tran rr9 when v(refg)={vdd/2} rise=1 td=36500.0p
.meas tran fr9 when v(fbg)={vdd/2} rise=1 td=36500.0p
.meas tran q9 integ i(Vvc) from=36500.0p to=40500.0p
.meas tran upw9 trig v(up) val={vdd/2} rise=1 td=36500.0p targ v(up) val={vdd/2} fall=1 td=36500.0p
.meas tran dnw9 trig v(dn) val={vdd/2} rise=1 td=36500.0p targ v(dn) val={vdd/2} fall=1 td=36500.0p
.meas tran skw9 trig v(refg) val={vdd/2} rise=1 td=36500.0p targ v(fbg) val={vdd/2} rise=1 td=36500.0p
.meas tran ur10 when v(up)={vdd/2} rise=1 td=40500.0p
.meas tran uf10 when v(up)={vdd/2} fall=1 td=40500.0p
.meas tran dr10 when v(dn)={vdd/2} rise=1 td=40500.0p
.meas tran df10 when v(dn)={vdd/2} fall=1 td=40500.0p
.meas tran rr10 when v(refg)={vdd/2} rise=1 td=40500.0p
.meas tran fr10 when v(fbg)={vdd/2} rise=1 td=40500.0p
.meas tran q10 integ i(Vvc) from=40500.0p to=44500.0p
.meas tran upw10 trig v(up) val={vdd/2} rise=1 td=40500.0p targ v(up) val={vdd/2} fall=1 td=40500.0p
.meas tran dnw10 trig v(dn) val={vdd/2} rise=1 td=40500.0p targ v(dn) val={vdd/2} fall=1 td=40500.0p
.meas tran skw10 trig v(refg) val={vdd/2} rise=1 td=40500.0p targ v(fbg) val={vdd/2} rise=1 td=40500.0p
.meas tran ur11 when v(up)={vdd/2} rise=1 td=44500.0p
.meas tran uf11 when v(up)={vdd/2} fall=1 td=44500.0p
.meas tran dr11 when v(dn)={vdd/2} rise=1 td=44500.0p
.meas tran df11 when v(dn)={vdd/2} fall=1 td=44500.0p
.meas tran rr11 when v(refg)={vdd/2} rise=1 td=44500.0p
.meas tran fr11 when v(fbg)={vdd/2} rise=1 td=44500.0p
.meas tran q11 integ i(Vvc) from=44500.0p to=48500.0p
.meas tran upw11 trig v(up) val={vdd/2} rise=1 td=44500.0p targ v(up) val={vdd/2} fall=1 td=44500.0p
.meas tran dnw11 trig v(dn) val={vdd/2} rise=1 td=44500.0p targ v(dn) val={vdd/2} fall=1 td=44500.0p
.meas tran skw11 trig v(refg) val={vdd/2} rise=1 td=44500.0p targ v(fbg) val={vdd/2} rise=1 td=44500.0p
.meas tran iddd avg i(Vddd) from=4500p to=49000p
.end
