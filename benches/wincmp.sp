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
.options method=gear

* ------------------------------------------------------------------------------
* sweep times
* ------------------------------------------------------------------------------
* thold: vctrl held at 0.45 vdd (input leakage over the last half); tup, tdn: the starts of the rise to
* 0.65 vdd and the fall to 0.25 vdd; tend: the sweep's end, back at 0.45 vdd
.param thold=6e-08 thalf=3e-08 tup=6e-08 tdn=5.608e-07 tend=2.013e-06
* supply, ibcmp and vctrl rise from 0 over tramp, so the run starts from the trivial operating point
.param tramp=2e-08

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* 2 uA into the block's diode: stands in for the bias block's pmos mirror output
Ibcmp vdd ibcmp PWL(0 0 {tramp} 2u)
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
* run, levels and waveforms
* ------------------------------------------------------------------------------
* Steps up to 0.05 ns, gear. With 0.1 ns or more, or trap, ngspice stopped (timestep too small) as a flag
* switched: once a Newton solve failed, no smaller step recovered (the step fell to 1e-22 s; the cause is
* not taken apart). vctrl crosses a trip point at 0.075 mV/ns.
.tran 0.02n {tend} 0 0.05n
.save v(vctrl) v(hi) v(lo) v(vmid) i(Vdd) i(Vvc)
.meas tran vmid_v find v(vmid) at={thold}
.meas tran ileak avg i(Vvc) from={thalf} to={thold}
.meas tran idd avg i(Vdd) from={tup} to={tend}
* trip points: benches/wincmp.py reads the flags' crossings from the sweep
.control
run
set wr_singlescale
set wr_vecnames
wrdata wincmp.txt v(vctrl) v(hi) v(lo)
quit
.endc
.end
