* ==============================================================================
* ring_hold.sp          Ring bench: the bias's ring current at every trim code
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: vco_ring, bias and fcnt
* ring_hold_stim.inc: the trim sources vt0-vt5 (Gray sequence from code 32, one bit a change, each level
* the bit's complement for the inverting driver) and the breakpoint source vbrk
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.param tstop=2n tmax=20p
.csparam tstop={tstop}
.csparam tmax={tmax}

* ------------------------------------------------------------------------------
* bench drivers and sources
* ------------------------------------------------------------------------------
* one transistor inverter behind the ideal source
.subckt bench_drv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends bench_drv

vdd vdd 0 {vdd}
vdb vddb 0 {vdd}
vss vss 0 0

* trim code and breakpoints
* The decode gates' outputs couple 20 mV above vdd as a bit rises, and at ff -40 C the transient stopped
* on a too-small step whenever its step had grown past about 4 ps there (gear or trap, 5 to 30 ps
* maximum). vbrk's breakpoints hold the step under 4 ps for 60 ps after each change.
.include ring_hold_stim.inc
xe0 t0i t0 vdd vss bench_drv
xe1 t1i t1 vdd vss bench_drv
xe2 t2i t2 vdd vss bench_drv
xe3 t3i t3 vdd vss bench_drv
xe4 t4i t4 vdd vss bench_drv
xe5 t5i t5 vdd vss bench_drv
rbrk brk 0 1meg

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
* The ring's ibias node is, at DC, its starving diode and gates: a copy of the diode, a 4-stack of
* 16 fins, read by vib. With the ring itself in the deck its band capacitors float while it is held.
xbias t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vddb vss bias
vib ibias ibiasr 0
Nnbd0 ibiasr ibiasr nbd0 vss nmos_lvt nfin=16
Nnbd1 nbd0 ibiasr nbd1 vss nmos_lvt nfin=16
Nnbd2 nbd1 ibiasr nbd2 vss nmos_lvt nfin=16
Nnbd3 nbd2 ibiasr vss vss nmos_lvt nfin=16

* pump, detector and comparator bias diodes
Nlcp ibcp ibcp vss vss nmos_lvt nfin=2
Nldc ibdcc ibdcc vss vss nmos_lvt nfin=2
Nlcm ibcmp ibcmp vss vss nmos_lvt nfin=2

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* A transient rather than a .dc sweep of the code: the sweep needs gmin stepping at every point, and an
* op at each code failed at 8 codes of 64 (ff -40 C).
.options method=gear
.control
set wr_singlescale
set wr_vecnames
save i(vib)
tran 1p $&tstop 0 $&tmax
wrdata hold.txt i(vib)
.endc
.end
