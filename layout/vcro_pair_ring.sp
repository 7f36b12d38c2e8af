PIATEM ring pair bench
* ------------------------------------------------------------------
* vcro_pair_ring.sp  ring pair frequency and reading gain at VDIV
* ------------------------------------------------------------------
* Ring B runs at VDIV and ring A 50 mV above it, each from its own source
* resistance, so (fA - fB) / fB over 50 mV is the pair's reading gain.

* ---- supplies and inputs -----------------------------------------
* The rail is the Thevenin equivalent of vrail at the pair's load, given
* for each corner in the configuration.
vdd    vdd    0      {vdd}
ven    aen    0      pulse(0 {vdd} 20n 0.2n 0.2n 1 2)
vrail  vrs    0      {vr_source}
rrail  vrs    vr     {vr_resistance}
vsa    sa     0      0.752
rsa    sa     vin_a  1.6k
vsb    sb     0      0.702
rsb    sb     vin_b  14.6k

* ---- ring pair ---------------------------------------------------
XP     vr vdd 0 aen vin_a vin_b pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14
+      pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 vcro_pair

* ---- counter inputs ----------------------------------------------
Cla0   pa0  0 16f
Cla1   pa1  0 16f
Cla2   pa2  0 16f
Cla3   pa3  0 16f
Cla4   pa4  0 16f
Cla5   pa5  0 16f
Cla6   pa6  0 16f
Cla7   pa7  0 16f
Cla8   pa8  0 16f
Cla9   pa9  0 16f
Cla10  pa10 0 16f
Cla11  pa11 0 16f
Cla12  pa12 0 16f
Cla13  pa13 0 16f
Cla14  pa14 0 16f
Clb0   pb0  0 16f
Clb1   pb1  0 16f
Clb2   pb2  0 16f
Clb3   pb3  0 16f
Clb4   pb4  0 16f
Clb5   pb5  0 16f
Clb6   pb6  0 16f
Clb7   pb7  0 16f
Clb8   pb8  0 16f
Clb9   pb9  0 16f
Clb10  pb10 0 16f
Clb11  pb11 0 16f
Clb12  pb12 0 16f
Clb13  pb13 0 16f
Clb14  pb14 0 16f

* ---- measurement -------------------------------------------------
* Twelve periods on each ring's own node na0 and nb0, after four to settle.
.save v(xp.na0) v(xp.nb0)
.tran 1n 9u 0 1n
.meas tran span_a trig v(xp.na0) val=0.4 rise=4 targ v(xp.na0) val=0.4 rise=16
.meas tran span_b trig v(xp.nb0) val=0.4 rise=4 targ v(xp.nb0) val=0.4 rise=16
.meas tran f0_mhz param='12 / span_b / 1e6'
.meas tran kf     param='(span_b / span_a - 1) / 0.05'
.end
