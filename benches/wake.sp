PIATEM wake bench
* ------------------------------------------------------------------
* wake.sp  enable to first valid sample and DCO start
* ------------------------------------------------------------------
.include cells/piatem_core.spice
.include benches/lib/bench_parts.spice

* ------------------------------------------------------------------
* Chip side
* ------------------------------------------------------------------
vdd     vdd    0 {vdd}
vchip   vchip  0 {vdd}
vrefsrc vrefs  0 {vref}
rvref   vrefs  vref 500
xsink   iptat  vchip 0 iptat_sink iref={iptat}
vclk    clks   0 pulse(0 {vdd} 0 0.2n 0.2n 15.425n 31.25n)
rclk    clks   clk_pin 50

* Ring counters are held, as in the calibration window, so the DCO idles.
vaens   aens   0 pwl(0 0 100n 0 100.2n {vdd})
xaen    aens   aen vchip 0 bench_driver
vlow    lows   0 0
vhigh   highs  0 {vdd}
xcal    lows   cal vchip 0 bench_driver
xholdr  highs  hold_r vchip 0 bench_driver
xholdd  lows   hold_d vchip 0 bench_driver
xclkin  clk_pin clk_in vchip 0 bench_driver

* ------------------------------------------------------------------
* Core, its counter outputs loaded by the datapath inputs
* ------------------------------------------------------------------
xcore   vdd 0 iptat vref aen cal hold_r hold_d clk_in
+ ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 ya8 ya9 ya10 ya11 ya12 ya13 ya14
+ yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 yb8 yb9 yb10 yb11 yb12 yb13 yb14
+ yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14
+ piatem_core
xloada  ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 ya8 ya9 ya10 ya11 ya12 ya13 ya14 0 input_load15
xloadb  yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 yb8 yb9 yb10 yb11 yb12 yb13 yb14 0 input_load15
xloadd  yd0 yd1 yd2 yd3 yd4 yd5 yd6 yd7 yd8 yd9 yd10 yd11 yd12 yd13 yd14 0 input_load15

.save v(aen) v(xcore.vbe) v(xcore.pa0) v(xcore.pb0) v(xcore.pd0)
.tran 1n 3.1u
.control
run
wrdata enable.txt v(aen)
wrdata vbe.txt v(xcore.vbe)
wrdata ring_a.txt v(xcore.pa0)
wrdata ring_b.txt v(xcore.pb0)
wrdata dco.txt v(xcore.pd0)
.endc
.end
