* ==============================================================================
* wincmp.sp             Window comparator bench: one sweep of vctrl
* ==============================================================================
* corner.spice: the corner header; cells.spice: wincmp
* stim.inc: vctrl's PWL source, written by benches/wincmp.py (its times follow vdd)
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.param mc=0
.include cells.spice
* gminsteps=20: one seed's operating point failed with the default 10 gmin steps
.options method=trap gminsteps=20

* ------------------------------------------------------------------------------
* sweep times
* ------------------------------------------------------------------------------
* thold: vctrl held at 0.45 vdd (input leakage over the last half); tup, tdn: the up and down sweeps'
* starts; tend: the sweep's end
.param thold=2e-07 thalf=1e-07 tup=1.048e-06 tdn=2.744e-06 tend=4.44e-06

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
* ideal 2 uA into the block's diode: stands in for the bias block's pmos mirror output
Ibcmp vdd ibcmp 2u
* vctrl: an analog level, as the filter holds it in the loop
.include stim.inc

* ------------------------------------------------------------------------------
* device under test and loads
* ------------------------------------------------------------------------------
Xdut vctrl ibcmp hi lo vmid vdd 0 wincmp
* the logic's synchroniser inputs, one inverter each
.subckt bload a vdd vss
Np1 y a vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn1 y a vss vss nmos_lvt nfin=1 delvtrand=0
Cy y vss {cwire}
.ends bload
Xl1 hi vdd 0 bload
Xl2 lo vdd 0 bload
* the filter's T-switch on vmid
Cvm vmid 0 1f

* ------------------------------------------------------------------------------
* run and trip points
* ------------------------------------------------------------------------------
* 0.02 ns step: at 0.05-0.1 ns ngspice stopped with "timestep too small" as an output flipped (the failure
* moved with the step, not with added capacitance)
.tran 0.02n {tend}
.meas tran vmid_v find v(vmid) at={thold}
.meas tran ileak avg i(Vvc) from={thalf} to={thold}
.meas tran vlf find v(vctrl) when v(lo)={vdd/2} fall=1 td={tup}
.meas tran vhr find v(vctrl) when v(hi)={vdd/2} rise=1 td={tup}
.meas tran vhf find v(vctrl) when v(hi)={vdd/2} fall=1 td={tdn}
.meas tran vlr find v(vctrl) when v(lo)={vdd/2} rise=1 td={tdn}
.meas tran idd avg i(Vdd) from={tup} to={tend}
.end
