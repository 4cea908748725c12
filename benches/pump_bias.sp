* ==============================================================================
* pump_bias.sp          Bias block's ring current at trim 32, for paths.sp
* ==============================================================================
* corner.spice: the corner header; cells.spice: bias
* ibias into a copy of the ring's ibias diode (4-stack, 16 fins), mc = 0
.include corner.spice
.include cells.spice
.options noopiter

Vdd vdd 0 {vdd}
* trim 32
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Xb t0 t1 t2 t3 t4 t5 ibias ibcp ibdcc ibcmp vdd 0 bias

* ring diode and the other outputs' loads
Vib ibias ibr 0
Nd0 ibr ibr d0 0 nmos_lvt nfin=16 delvtrand=0
Nd1 d0 ibr d1 0 nmos_lvt nfin=16 delvtrand=0
Nd2 d1 ibr d2 0 nmos_lvt nfin=16 delvtrand=0
Nd3 d2 ibr 0 0 nmos_lvt nfin=16 delvtrand=0
Nlcp ibcp ibcp 0 0 nmos_lvt nfin=2 delvtrand=0
Nldc ibdcc ibdcc 0 0 nmos_lvt nfin=2 delvtrand=0
Nlcm ibcmp ibcmp 0 0 nmos_lvt nfin=2 delvtrand=0

.control
op
print i(vib)
quit
.endc
.end
