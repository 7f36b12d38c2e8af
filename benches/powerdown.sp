PIATEM power-down bench
* ------------------------------------------------------------------
* powerdown.sp  supply current with the core switched off
* ------------------------------------------------------------------
* Written by scripts/netlists.tcl (make netlists); edit that file.
.include benches/lib/bench_parts.spice

* ------------------------------------------------------------------
* Chip side, enable low and holds high as the logic keeps them
* ------------------------------------------------------------------
vdd     vdd    0 {vdd}
vchip   vchip  0 {vdd}
vrefsrc vrefs  0 {vref}
rvref   vrefs  vref 500
xsink   iptat  vchip 0 iptat_sink iref={iptat}

vlow    lows   0 0
vhigh   highs  0 {vdd}
xaen    lows   aen    vchip 0 bench_driver
xcal    lows   cal    vchip 0 bench_driver
xclkin  lows   clk_in vchip 0 bench_driver
xholdr  highs  hold_r vchip 0 bench_driver
xholdd  highs  hold_d vchip 0 bench_driver

* ------------------------------------------------------------------
* Core leaves, each block on its own ammeters
* ------------------------------------------------------------------
vi_frontend   vdd  vdd_frontend 0
vi_vrail      vdd  vdd_vrail 0
vi_vcro_pair  vdd  vdd_vcro_pair 0
vi_dco        vdd  vdd_dco 0
vi_clkgen     vdd  vdd_clkgen 0
vr_frontend   vref vref_frontend 0
vr_vrail      vref vref_vrail 0
vr_dco        vref vref_dco 0

* front end and rails
xfe   vdd_frontend 0 aen iptat vref_frontend vbe vdiv frontend
xvr   vdd_vrail 0 aen vref_vrail vr vrail

* ring pair
xvco  vr vdd_vcro_pair 0 aen vbe vdiv
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14
+ vcro_pair

* DCO, ring A's units on while ea is high, ring B's while eb is low
xdco  vdd_dco 0 aen vref_dco cal
+ ea0 ea1 ea2 ea3 ea4 ea5 ea6 ea7 ea8 ea9 ea10 ea11 ea12 ea13 ea14
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14
+ dco

* clock and the counters' switched rail
xclk  vdd_clkgen 0 aen clk_in clk clkb vcnt clkgen

* ring A counters
xca0   vcnt 0 clk clkb hold_r pa0   ya0   ea0   errcnt
xca1   vcnt 0 clk clkb hold_r pa1   ya1   ea1   errcnt
xca2   vcnt 0 clk clkb hold_r pa2   ya2   ea2   errcnt
xca3   vcnt 0 clk clkb hold_r pa3   ya3   ea3   errcnt
xca4   vcnt 0 clk clkb hold_r pa4   ya4   ea4   errcnt
xca5   vcnt 0 clk clkb hold_r pa5   ya5   ea5   errcnt
xca6   vcnt 0 clk clkb hold_r pa6   ya6   ea6   errcnt
xca7   vcnt 0 clk clkb hold_r pa7   ya7   ea7   errcnt
xca8   vcnt 0 clk clkb hold_r pa8   ya8   ea8   errcnt
xca9   vcnt 0 clk clkb hold_r pa9   ya9   ea9   errcnt
xca10  vcnt 0 clk clkb hold_r pa10  ya10  ea10  errcnt
xca11  vcnt 0 clk clkb hold_r pa11  ya11  ea11  errcnt
xca12  vcnt 0 clk clkb hold_r pa12  ya12  ea12  errcnt
xca13  vcnt 0 clk clkb hold_r pa13  ya13  ea13  errcnt
xca14  vcnt 0 clk clkb hold_r pa14  ya14  ea14  errcnt

* ring B counters
xcb0   vcnt 0 clk clkb hold_r pb0   yb0   eb0   errcnt
xcb1   vcnt 0 clk clkb hold_r pb1   yb1   eb1   errcnt
xcb2   vcnt 0 clk clkb hold_r pb2   yb2   eb2   errcnt
xcb3   vcnt 0 clk clkb hold_r pb3   yb3   eb3   errcnt
xcb4   vcnt 0 clk clkb hold_r pb4   yb4   eb4   errcnt
xcb5   vcnt 0 clk clkb hold_r pb5   yb5   eb5   errcnt
xcb6   vcnt 0 clk clkb hold_r pb6   yb6   eb6   errcnt
xcb7   vcnt 0 clk clkb hold_r pb7   yb7   eb7   errcnt
xcb8   vcnt 0 clk clkb hold_r pb8   yb8   eb8   errcnt
xcb9   vcnt 0 clk clkb hold_r pb9   yb9   eb9   errcnt
xcb10  vcnt 0 clk clkb hold_r pb10  yb10  eb10  errcnt
xcb11  vcnt 0 clk clkb hold_r pb11  yb11  eb11  errcnt
xcb12  vcnt 0 clk clkb hold_r pb12  yb12  eb12  errcnt
xcb13  vcnt 0 clk clkb hold_r pb13  yb13  eb13  errcnt
xcb14  vcnt 0 clk clkb hold_r pb14  yb14  eb14  errcnt

* DCO counters, error outputs unused
xcd0   vcnt 0 clk clkb hold_d pd0   yd0   ed0   errcnt
xcd1   vcnt 0 clk clkb hold_d pd1   yd1   ed1   errcnt
xcd2   vcnt 0 clk clkb hold_d pd2   yd2   ed2   errcnt
xcd3   vcnt 0 clk clkb hold_d pd3   yd3   ed3   errcnt
xcd4   vcnt 0 clk clkb hold_d pd4   yd4   ed4   errcnt
xcd5   vcnt 0 clk clkb hold_d pd5   yd5   ed5   errcnt
xcd6   vcnt 0 clk clkb hold_d pd6   yd6   ed6   errcnt
xcd7   vcnt 0 clk clkb hold_d pd7   yd7   ed7   errcnt
xcd8   vcnt 0 clk clkb hold_d pd8   yd8   ed8   errcnt
xcd9   vcnt 0 clk clkb hold_d pd9   yd9   ed9   errcnt
xcd10  vcnt 0 clk clkb hold_d pd10  yd10  ed10  errcnt
xcd11  vcnt 0 clk clkb hold_d pd11  yd11  ed11  errcnt
xcd12  vcnt 0 clk clkb hold_d pd12  yd12  ed12  errcnt
xcd13  vcnt 0 clk clkb hold_d pd13  yd13  ed13  errcnt
xcd14  vcnt 0 clk clkb hold_d pd14  yd14  ed14  errcnt

xloada  ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 ya8 ya9 ya10 ya11 ya12 ya13 ya14 0 input_load15
xloadb  yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 yb8 yb9 yb10 yb11 yb12 yb13 yb14 0 input_load15
xloadd  yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14 0 input_load15

.save i(vdd) i(vrefsrc) i(vi_frontend) i(vi_vrail) i(vi_vcro_pair) i(vi_dco) i(vi_clkgen) i(vr_frontend) i(vr_vrail) i(vr_dco)
.tran 10n 2u
.control
run
let idd = -(i(vdd) + i(vrefsrc)) * 1e6
meas tran idd_ua avg idd from=1u to=2u
let block = (i(vi_frontend) + i(vr_frontend)) * 1e9
meas tran frontend_na avg block from=1u to=2u
let block = (i(vi_vrail) + i(vr_vrail)) * 1e9
meas tran vrail_na avg block from=1u to=2u
let block = (i(vi_vcro_pair)) * 1e9
meas tran vcro_pair_na avg block from=1u to=2u
let block = (i(vi_dco) + i(vr_dco)) * 1e9
meas tran dco_na avg block from=1u to=2u
let block = (i(vi_clkgen)) * 1e9
meas tran clkgen_na avg block from=1u to=2u
.endc
.end
