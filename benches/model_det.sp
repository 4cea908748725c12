* ==============================================================================
* model_det.sp          Model bench: the duty detector's current, ck held
* ==============================================================================
* corner.spice, cells.spice: one .include each; dcc_bias.inc: the bias block at trim code 32 and its loads,
* as benches/dcc_release.sp holds them (written by the driver)
.include corner.spice
.include cells.spice
.include dcc_bias.inc
* ramp 0: the bias block's sources, shared with the dcc bench's release deck, stand at their levels from the
* start, as before that deck's ramp was added (the transient below starts from zero)
.param ramp=0 tramp=2e-09

* ck held low (ckhigh 0) or high (1); vcont held at vc; two averaging windows at the end must agree
.param ckhigh=0 vc=0.35 tend=40n ta=30n tb=35n

vdut vdut  0 {vdd}
vck  ck    0 {ckhigh*vdd}
vvc  vcont 0 {vc}
Xdet ck ibdcc vcont vdut 0 dcc_det

* A transient from zero rather than an operating point: at ff_m40c the bias block's operating point fails with
* the detector on it, as in the dcc bench, and a ck edge 40 ns in stopped on "timestep too small".
.ic v(xdet.dmp)={vc}
.options method=trap
.tran 1p {tend} 0 10p uic

.meas tran ia avg i(vvc) from={ta} to={tb}
.meas tran ib avg i(vvc) from={tb} to={tend}
.end
