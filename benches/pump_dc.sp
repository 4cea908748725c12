* ==============================================================================
* pump_dc.sp            Pump bench: held states in both modes
* ==============================================================================
* corner.spice: the corner header; cells.spice: cp, lpf
* points.inc: one held instance a vctrl point, from benches/pump.py
.include corner.spice
.include cells.spice
* noopiter: straight to gmin stepping, as pump_tran.sp (at ss, -40 C its plain Newton iterations failed too)
.options method=trap noopiter
* npoints: the held instances in points.inc, xp0 to xp(npoints-1)
.param npoints=3
.csparam npoints={npoints}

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
* held point
* ------------------------------------------------------------------------------
* one pump with up = 1, one with dn = 1, and one with no pulse carrying the filter, each on its own vctrl
* source at share x vdd; an ideal 10 uA into each pump's diode stands in for the bias block's mirror output
.subckt held hi lo inj_en vmid vdd share=0.45
Vvc_u vcu 0 {share*vdd}
Vvc_d vcd 0 {share*vdd}
Vvc_l vcl 0 {share*vdd}
Ib_u vdd ibu 1e-05
Ib_d vdd ibd 1e-05
Ib_l vdd ibl 1e-05
Xcu hi lo lo hi ibu hi inj_en vcu vdd 0 cp
Xcd lo hi hi lo ibd hi inj_en vcd vdd 0 cp
Xcl lo hi lo hi ibl hi inj_en vcl vdd 0 cp
Xfl vcl lo inj_en vmid vdd 0 lpf
.ends held

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------
* en = 1 and vc_hold = 0 (lo); inj_en = 1 (MDLL mode) for 30 ns, then 0 (PLL mode) for 30 ns
Vdd vdd 0 {vdd}
Vs_hi s_hi 0 {vdd}
Vs_lo s_lo 0 0
Vs_inj s_inj 0 PWL(0 {vdd} 30000p {vdd} 30100p 0)
Xdhi s_hi hi vdd 0 bdrv
Xdlo s_lo lo vdd 0 bdrv
Xdinj s_inj inj_en vdd 0 bdrv
* vmid stands in for the window comparator's mid tap
Vmid vmid 0 {0.45*vdd}

* ------------------------------------------------------------------------------
* held points
* ------------------------------------------------------------------------------
.include points.inc

* ------------------------------------------------------------------------------
* run and currents
* ------------------------------------------------------------------------------
* each source's current over the last 10 ns of each mode
.tran 5p 60000p
.control
run
let j = 0
while j < npoints
  meas tran iup_mdll_{$&j} avg i(v.xp{$&j}.vvc_u) from=20000p to=30000p
  meas tran idn_mdll_{$&j} avg i(v.xp{$&j}.vvc_d) from=20000p to=30000p
  meas tran ilk_mdll_{$&j} avg i(v.xp{$&j}.vvc_l) from=20000p to=30000p
  meas tran iup_pll_{$&j} avg i(v.xp{$&j}.vvc_u) from=50000p to=60000p
  meas tran idn_pll_{$&j} avg i(v.xp{$&j}.vvc_d) from=50000p to=60000p
  meas tran ilk_pll_{$&j} avg i(v.xp{$&j}.vvc_l) from=50000p to=60000p
  let j = j + 1
end
.endc
.end
