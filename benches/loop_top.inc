* ==============================================================================
* loop_top.inc          Loop bench's top: the MDLL core, driver, codes, load
* ==============================================================================
* after spice/mdll.sp (mdll_core and fcnt_in)
.func bit(x, k) {floor(x/2**k) - 2*floor(x/2**(k+1))}

* bench clock driver: ideal PWL, then two transistor inverters
.subckt bench_drv a y vdd vss
Nd1p m a vdd vdd pmos_lvt nfin=4
Nd1n m a vss vss nmos_lvt nfin=4
Nd2p y m vdd vdd pmos_lvt nfin=8
Nd2n y m vss vss nmos_lvt nfin=8
* wire loads like every local net: without them a deck at ff -40 C stopped on "timestep too small" at m
Cm m vss {cwire}
Cy y vss {cwire}
.ends bench_drv

* supplies: the mdll's own (power_mw) and the drivers'
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}

xrd refi ref vddb 0 bench_drv

* divide ratio and band, as the logic holds them
vn0 n0 0 {bit(ndiv, 0)*vdd}
vn1 n1 0 {bit(ndiv, 1)*vdd}
vn2 n2 0 {bit(ndiv, 2)*vdd}
vn3 n3 0 {bit(ndiv, 3)*vdd}
vn4 n4 0 {bit(ndiv, 4)*vdd}
vb0 b0 0 {bit(band, 0)*vdd}
vb1 b1 0 {bit(band, 1)*vdd}
vb2 b2 0 {bit(band, 2)*vdd}
vb3 b3 0 {bit(band, 3)*vdd}

xdut ref n0 n1 n2 n3 n4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 rstb inj_en cp_en vc_hold ck_out hi lo fb pe_early pe_late vdd 0
+ mdll_core

* fcnt stopped: fb sees its input stage; the counter behind it (243 devices, a third more CPU a time point)
* reaches the loop only through the ideal supply
xfcin fb fbn_cnt vdd 0 fcnt_in

* the converter's sampling switches
cload ck_out 0 30f
