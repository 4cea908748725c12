* ==============================================================================
* noise_dcc.sp          corrector and buffer with charge kicks, for their ISF
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: dcc_cor and outbuf
* kick_1.txt .. kick_8.txt: "time amps" rows for n1, n2, ckc, o1, o2, o3, o4, ck_out
.include corner.spice
.include cells.spice

.param fck=4e9 vcont_frac=0.5 kick=1
.param tstop=4n tmax=1p
.csparam tstop={tstop}
.csparam tmax={tmax}

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* clock: 50 % at fck with 20 ps edges, through two inverters like the ring's tap
* ------------------------------------------------------------------------------
vck cki 0 pulse(0 {vdd} 100p 20p 20p {0.5/fck-20p} {1/fck})
Ndp m cki vdd vdd pmos_lvt nfin=1
Ndn m cki vss vss nmos_lvt nfin=1
Nep ckin m vdd vdd pmos_lvt nfin=3
Nen ckin m vss vss nmos_lvt nfin=3
Cm m vss {cwire}
Cin ckin vss {cwire}

* ------------------------------------------------------------------------------
* corrector at its held control, buffer into the converter's 30 fF
* ------------------------------------------------------------------------------
vvcont vcont 0 {vcont_frac*vdd}
xdcc ckin vcont ckc vdd vss dcc_cor
xbuf ckc ck_out vdd vss outbuf
Cload ck_out vss 30f

* ------------------------------------------------------------------------------
* charge kicks (volts are amps through a 1-ohm transconductance)
* ------------------------------------------------------------------------------
ak1 %v([k1]) kf1
ak2 %v([k2]) kf2
ak3 %v([k3]) kf3
ak4 %v([k4]) kf4
ak5 %v([k5]) kf5
ak6 %v([k6]) kf6
ak7 %v([k7]) kf7
ak8 %v([k8]) kf8
.model kf1 filesource (file="kick_1.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf2 filesource (file="kick_2.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf3 filesource (file="kick_3.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf4 filesource (file="kick_4.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf5 filesource (file="kick_5.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf6 filesource (file="kick_6.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf7 filesource (file="kick_7.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model kf8 filesource (file="kick_8.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
Gk1 0 xdcc.n1 k1 0 {kick}
Gk2 0 xdcc.n2 k2 0 {kick}
Gk3 0 ckc k3 0 {kick}
Gk4 0 xbuf.o1 k4 0 {kick}
Gk5 0 xbuf.o2 k5 0 {kick}
Gk6 0 xbuf.o3 k6 0 {kick}
Gk7 0 xbuf.o4 k7 0 {kick}
Gk8 0 ck_out k8 0 {kick}
Rk1 k1 0 1meg
Rk2 k2 0 1meg
Rk3 k3 0 1meg
Rk4 k4 0 1meg
Rk5 k5 0 1meg
Rk6 k6 0 1meg
Rk7 k7 0 1meg
Rk8 k8 0 1meg

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.options method=trap
.save v(ckin) v(xdcc.n1) v(xdcc.n2) v(ckc) v(xbuf.o1) v(xbuf.o2) v(xbuf.o3) v(xbuf.o4) v(ck_out)
.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&tstop 0 $&tmax
wrdata chain.txt v(ckin) v(xdcc.n1) v(xdcc.n2) v(ckc) v(xbuf.o1) v(xbuf.o2) v(xbuf.o3) v(xbuf.o4) v(ck_out)
.endc
.end
