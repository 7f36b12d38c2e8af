PIATEM DCO unit gains
* ------------------------------------------------------------------
* dco_gain.sp  counts a unit and cycle of the DCO's speed and slow
* units, one and two at a time, and of the four calibration units
* ------------------------------------------------------------------
* The DCO runs on its own vrail, as in the core, with its phases
* loaded by the counters' input gates. Error bits come from the
* chip-side drivers in windows of 0.8 us after the wake:
*   0.9 - 1.6 us  idle, after the DCO has started at every corner
*   1.6 - 2.4 us  one speed unit (ea0)
*   2.4 - 3.2 us  two speed units (ea0, ea1)
*   3.2 - 4.0 us  one slow unit (eb0)
*   4.0 - 4.8 us  two slow units (eb0, eb1)
*   4.8 - 5.6 us  the four calibration units (cal)
* benches/dco_gain_post.tcl turns the frequencies in those windows into
* counts a unit and cycle.
.include benches/lib/bench_parts.spice

vdd     vdd    0 {vdd}
vchip   vchip  0 {vdd}
vrefsrc vrefs  0 {vref}
rvref   vrefs  vref 500

vaens   aens   0 pwl(0 0 50n 0 50.2n {vdd})
vsp1    sp1s   0 pwl(0 0 1.6u 0 1.6002u {vdd} 3.2u {vdd} 3.2002u 0)
vsp2    sp2s   0 pwl(0 0 2.4u 0 2.4002u {vdd} 3.2u {vdd} 3.2002u 0)
vsl1    sl1s   0 pwl(0 0 3.2u 0 3.2002u {vdd} 4.8u {vdd} 4.8002u 0)
vsl2    sl2s   0 pwl(0 0 4.0u 0 4.0002u {vdd} 4.8u {vdd} 4.8002u 0)
vcals   cals   0 pwl(0 0 4.8u 0 4.8002u {vdd})
xaen    aens   aen vchip 0 bench_driver
xsp1    sp1s   ea0 vchip 0 bench_driver
xsp2    sp2s   ea1 vchip 0 bench_driver
xsl1    sl1s   eb0 vchip 0 bench_driver
xsl2    sl2s   eb1 vchip 0 bench_driver
xcal    cals   cal vchip 0 bench_driver

xvrd    vdd 0 aen vref vrd vrail
xdco    vrd vdd 0 aen cal
+ ea0 ea1 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eb0 eb1 0 0 0 0 0 0 0 0 0 0 0 0 0
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ dco
xin     p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd 0 counter_inputs15

.save v(p0)
.tran 1n 5.6u
.control
run
wrdata dco_phase.txt v(p0)
.endc
.end
