PIATEM counter function bench
* ------------------------------------------------------------------
* counter.sp  error and DCO counters against known phase edges
* ------------------------------------------------------------------
.include benches/lib/bench_parts.spice

* ------------------------------------------------------------------
* Phase driver, the ring cell's output inverter and its wire
* ------------------------------------------------------------------
.subckt phase_driver in out vdd vss
xp  out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xn  out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
cw  out vss 10f
.ends phase_driver

* ------------------------------------------------------------------
* Error bit load, the DCO unit's input inverter
* ------------------------------------------------------------------
.subckt error_load e vdd vss
xp  e1 e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn  e1 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends error_load

* ------------------------------------------------------------------
* Supplies, clock and controls
* ------------------------------------------------------------------
vdd     vdd    0 {vdd}
vchip   vchip  0 {vdd}
vclk    clks   0 pulse(0 {vdd} 0 0.2n 0.2n 15.425n 31.25n)
rclk    clks   clk_pin 50
xbclk   clk_pin clk_in vchip 0 bench_driver

* aen rises at 10 ns and falls at 28 cycles; hold is low from 40 ns to
* 26 cycles, so the last cycles check the clamp with and without the rail.
vaens   aens   0 pwl(0 0 10n 0 10.2n {vdd} 875n {vdd} 875.2n 0)
vholds  holds  0 pwl(0 {vdd} 40n {vdd} 40.2n 0 812.5n 0 812.7n {vdd})
xbaen   aens   aen  vchip 0 bench_driver
xbhold  holds  hold vchip 0 bench_driver

xclkgen vdd 0 aen clk_in clk clkb vcnt clkgen

* ------------------------------------------------------------------
* Phase edges
* ------------------------------------------------------------------
* Rising clock edges of the source are at k * 31.25 ns and reach the
* counters about 0.5 ns later at tt, and the phase driver adds 0.12 to
* 0.14 ns. Edges in cycles 4 to 12 fall well inside a cycle (two in cycle
* 8, which do not count). Cycles 15 to 25 put one edge each at -150, -90,
* -30, +30, +90 and +150 ps from the typical clock edge, so one of them
* lies within 50 ps of the edge at every corner. The edge in cycle 27
* comes while hold is high.
vphase  phs    0 pwl(0 {vdd}
+ 134.8n {vdd} 135.0n 0
+ 212.3n 0     212.5n {vdd}
+ 254.8n {vdd} 255.0n 0      269.8n 0     270.0n {vdd}
+ 340.3n {vdd} 340.5n 0
+ 377.3n 0     377.5n {vdd}
+ 468.857n {vdd} 469.057n 0
+ 531.437n 0     531.637n {vdd}
+ 593.977n {vdd} 594.177n 0
+ 656.557n 0     656.757n {vdd}
+ 719.097n {vdd} 719.297n 0
+ 781.677n 0     781.877n {vdd}
+ 853.5n {vdd}  853.7n 0)
xphe    phs    d_err vchip 0 phase_driver
xphd    phs    d_dco vchip 0 phase_driver

* ------------------------------------------------------------------
* Counters and their next stages
* ------------------------------------------------------------------
xerr    vcnt 0 clk clkb hold d_err y_err e_err errcnt
xdco    vcnt 0 clk clkb hold d_dco y_dco dcocnt
xeload  e_err vdd 0 error_load
cyerr   y_err 0 5f
cydco   y_dco 0 5f

.save v(clk) v(d_err) v(y_err) v(e_err) v(d_dco) v(y_dco) v(hold) v(vcnt)
.tran 50p 950n
.control
run
wrdata counter.txt v(clk) v(d_err) v(y_err) v(e_err) v(d_dco) v(y_dco) v(hold)
.endc
.end
