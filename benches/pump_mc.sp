* ==============================================================================
* pump_mc.sp            Pump bench: pfd and cp balance, one seed
* ==============================================================================
* corner.spice: the corner header; cells.spice: pfd, cp
* stim.inc: refg's and fbg's PWL sources, from benches/pump.py: a warm-up cycle and one at zero skew, 2 ns
* each, then +20 and -20 ps in 1 ns cycles
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.include cells.spice
.options method=trap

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
.param mc=1
* pb, dmp, nb: the pump's slow nodes at the operating point of the pump alone, same seed (pump_op.sp); from
* uic alone the zero-skew cycles had not settled
.param pb=0.3 dmp=0.3 nb=0.3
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
.ic v(xcp.pb)={pb} v(xcp.dmp)={dmp} v(xcp.nb)={nb}
* per measured cycle: up and dn edges, refg and fbg edges, and the charge into vctrl from 500 ps before
* its ref edge to 500 ps before the next
.tran 1p 7000p 0 uic
.meas tran ur1 when v(up)={vdd/2} rise=1 td=2500.0p
.meas tran uf1 when v(up)={vdd/2} fall=1 td=2500.0p
.meas tran dr1 when v(dn)={vdd/2} rise=1 td=2500.0p
.meas tran df1 when v(dn)={vdd/2} fall=1 td=2500.0p
.meas tran rr1 when v(refg)={vdd/2} rise=1 td=2500.0p
.meas tran fr1 when v(fbg)={vdd/2} rise=1 td=2500.0p
.meas tran q1 integ i(Vvc) from=2500.0p to=4500.0p
.meas tran ur2 when v(up)={vdd/2} rise=1 td=4500.0p
.meas tran uf2 when v(up)={vdd/2} fall=1 td=4500.0p
.meas tran dr2 when v(dn)={vdd/2} rise=1 td=4500.0p
.meas tran df2 when v(dn)={vdd/2} fall=1 td=4500.0p
.meas tran rr2 when v(refg)={vdd/2} rise=1 td=4500.0p
.meas tran fr2 when v(fbg)={vdd/2} rise=1 td=4500.0p
.meas tran q2 integ i(Vvc) from=4500.0p to=5500.0p
.meas tran ur3 when v(up)={vdd/2} rise=1 td=5500.0p
.meas tran uf3 when v(up)={vdd/2} fall=1 td=5500.0p
.meas tran dr3 when v(dn)={vdd/2} rise=1 td=5500.0p
.meas tran df3 when v(dn)={vdd/2} fall=1 td=5500.0p
.meas tran rr3 when v(refg)={vdd/2} rise=1 td=5500.0p
.meas tran fr3 when v(fbg)={vdd/2} rise=1 td=5500.0p
.meas tran q3 integ i(Vvc) from=5500.0p to=6500.0p
.meas tran iddd avg i(Vddd) from=2500p to=7000p
.end
