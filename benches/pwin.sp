* ==============================================================================
* pwin.sp               Phase window bench: the skew stepped through both bounds
* ==============================================================================
* corner.spice: the corner header; cells.spice: pwin
* stim.inc: refs', fbs' and en's PWL sources, from benches/pwin.py: a cycle a skew (fbg edge minus refg edge),
* en low for the first and last cycles
* ngspice keeps the first .option seed it reads: this one, before the header's
.option seed=1
.include corner.spice
.param mc=0
.include cells.spice
* gear, trtol=1: with trap, or gear at the default trtol, decks at ff -40 C stopped (timestep too small) at a
* 2 ps step as a flop resolved; 1 ps ran through at twice the CPU (benches/pwin.py reruns at 1 ps still).
* noopiter: at ss devices, -40 C and 0.665 V seed 10's operating point failed its plain Newton iterations and
* every stepping after them; started straight from gmin stepping it converges (as benches/bias.sp).
.options method=gear trtol=1 noopiter

.param tstop=45n tstep=2p

* ------------------------------------------------------------------------------
* bench driver and loads
* ------------------------------------------------------------------------------
* two inverters from an ideal source, as in pump_mc.sp; the second of 3 fins gives refg and fbg about the
* loop deck's edges (8.3 ps from 20 to 80 %, tt, the divider's output gates into the PFD)
.subckt bdrv in out vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 delvtrand=0
Nn1 m in vss vss nmos_lvt nfin=2 delvtrand=0
Np2 out m vdd vdd pmos_lvt nfin=3 delvtrand=0
Nn2 out m vss vss nmos_lvt nfin=3 delvtrand=0
Cm m vss {cwire}
Cout out vss {cwire}
.ends bdrv

* the PFD's clock load on each input, 16 fins of gate
.subckt pfdload a vdd vss
Np y a vdd vdd pmos_lvt nfin=8 delvtrand=0
Nn y a vss vss nmos_lvt nfin=8 delvtrand=0
Cy y vss {cwire}
.ends pfdload

* the logic's synchroniser inputs, one inverter each
.subckt bload a vdd vss
Np y a vdd vdd pmos_lvt nfin=1 delvtrand=0
Nn y a vss vss nmos_lvt nfin=1 delvtrand=0
Cy y vss {cwire}
.ends bload

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
.include stim.inc
Xdr refs refg vddb 0 bdrv
Xdf fbs fbg vddb 0 bdrv
Xlr refg vddb 0 pfdload
Xlf fbg vddb 0 pfdload

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
Xdut refg fbg en pe_early pe_late vdd 0 pwin
Xle pe_early vdd 0 bload
Xll pe_late vdd 0 bload

* ------------------------------------------------------------------------------
* run and waveforms
* ------------------------------------------------------------------------------
* benches/pwin.py reads each cycle's skew at vdd/2 and the flags at the end of the cycle
.save v(refg) v(fbg) v(pe_early) v(pe_late) i(Vdd)
.tran {tstep} {tstop} 0 {tstep}
.meas tran idd avg i(Vdd) from=1n to={tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata pwin.dat v(refg) v(fbg) v(pe_early) v(pe_late)
.endc
.end
