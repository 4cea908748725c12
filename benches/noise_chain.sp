* ==============================================================================
* noise_chain.sp        device noise of corrector and buffer, frozen
* ==============================================================================
* corner.spice: the corner header (models, .temp, vdd and the corner params)
* cells.spice: dcc_cor and outbuf
.include corner.spice
.include cells.spice

* every stage's input and output held at one instant of the clocked transient
.param vcont_frac=0.5
.param v0=0.35 v1=0.35 v2=0.35 v3=0.35 v4=0.35 v5=0.35 v6=0.35 v7=0.35 v8=0.35

vdd vdd 0 {vdd}
vss vss 0 0
vvcont vcont 0 {vcont_frac*vdd}
xdcc ckin vcont ckc vdd vss dcc_cor
xbuf ckc ck_out vdd vss outbuf
Cload ck_out vss 30f

* ------------------------------------------------------------------------------
* held nodes; each output's current sensed
* ------------------------------------------------------------------------------
vh0 ckin 0 dc {v0} ac 1
vh1 xdcc.n1 0 {v1}
vh2 xdcc.n2 0 {v2}
vh3 ckc 0 {v3}
vh4 xbuf.o1 0 {v4}
vh5 xbuf.o2 0 {v5}
vh6 xbuf.o3 0 {v6}
vh7 xbuf.o4 0 {v7}
vh8 ck_out 0 {v8}
Hi1 i1 0 vh1 1
Hi2 i2 0 vh2 1
Hi3 i3 0 vh3 1
Hi4 i4 0 vh4 1
Hi5 i5 0 vh5 1
Hi6 i6 0 vh6 1
Hi7 i7 0 vh7 1
Hi8 i8 0 vh8 1

* ------------------------------------------------------------------------------
* run: the current noise into each node at 1 and 10 MHz, flicker (1overf) apart
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
noise v(i1) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain1.txt all
setplot const
noise v(i2) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain2.txt all
setplot const
noise v(i3) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain3.txt all
setplot const
noise v(i4) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain4.txt all
setplot const
noise v(i5) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain5.txt all
setplot const
noise v(i6) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain6.txt all
setplot const
noise v(i7) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain7.txt all
setplot const
noise v(i8) vh0 dec 1 1e6 1e7 1
setplot previous
wrdata chain8.txt all
setplot const
.endc
.end
