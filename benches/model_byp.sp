* ==============================================================================
* model_byp.sp          Model fit: the R bypass's kick, filter alone in MDLL mode
* ==============================================================================
* corner.spice: the corner header; cells.spice: lpf
.include corner.spice
.include cells.spice
.options method=trap

* vc: the filter's start, both plates; q: the charge into vctrl in a 20 ps pulse (ramps included)
.param vc=0.315 q=1f tp=20p t0=100p tedge=2p
.param ip={q/tp}

Vdd vdd 0 {vdd}
Vinj inj_en 0 {vdd}
Vhold vc_hold 0 0
Vmid vmid 0 {0.45*vdd}

* the pump's pulse, an ideal current into vctrl
Ip 0 vctrl pwl(0 0 {t0} 0 {t0+tedge} {ip} {t0+tp} {ip} {t0+tp+tedge} 0)

Xf vctrl vc_hold inj_en vmid vdd 0 lpf
.ic v(vctrl)={vc} v(xf.rz)={vc}

* vctrl's excess over C1's plate: its integral is Q R_byp C1 / C_tot; vcf - vc0 is Q / C_tot
.tran 0.1p 2n 0 0.5p uic
.meas tran vc0 avg v(vctrl) from={t0-50p} to={t0-10p}
.meas tran vcf avg v(vctrl) from=1.8n to=2n
.meas tran dint integ par('v(vctrl)-v(xf.rz)') from={t0-50p} to=2n
.meas tran dend avg par('v(vctrl)-v(xf.rz)') from=1.8n to=2n
.end
