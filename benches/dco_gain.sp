PIATEM DCO unit gains
* ------------------------------------------------------------------
* dco_gain.sp  DCO unit gains, static and pulsed
* ------------------------------------------------------------------
* Error bits come through drivers like the error counter's output and
* change at these times (us) after the wake:
*    1.0  idle
*    2.1  ea0 high
*    3.2  eb0 high
*    4.3  ea0 pulsed at 32 MHz
*    7.6  eb0 pulsed the same way
*   10.9  cal
*   12.0  ea0 to ea7 high, 23 units
*   13.1  eb0 to eb7 high, 7 units
* The pulsed steps last 3.3 us, because their ring periods scatter by
* 1 to 1.5 % with the random pulse widths.
.include benches/lib/bench_parts.spice

* ------------------------------------------------------------------
* Error-bit driver, the error counter's output stage
* ------------------------------------------------------------------
.subckt error_driver in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
cw  out vss 10f
.ends error_driver

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------
vdd     vdd    0      {vdd}
vidco   vdd    vddco  0
vrefsrc vrefs  0      {vref}
rvref   vrefs  vref   500

* ------------------------------------------------------------------
* Pulsed error bits
* ------------------------------------------------------------------
* Each cycle's pulse starts at a seeded random point of the cycle and ends
* on the clock edge, as an error bit does. Pulses of one fixed width keep a
* near-constant phase to a ring that idles close to a quarter of the clock,
* so they sample only one part of its cycle.
vramp   ramp   0      pulse(0 1 0 31.05n 0.2n 0 31.25n)
vlevel  level  0      trrandom(1 31.25n 0 0.5 0.5)
vgatea  gatea  0      pwl(0 0 4.3u 0 4.3002u 1 7.6u 1 7.6002u 0)
vgateb  gateb  0      pwl(0 0 7.6u 0 7.6002u 1 10.9u 1 10.9002u 0)

* ------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------
vaens   aens   0      pwl(0 0 50n 0 50.2n {vdd})
vea0s   ea0st  0      pwl(0 0 2.1u 0 2.1002u {vdd} 3.2u {vdd} 3.2002u 0 12.0u 0 12.0002u {vdd} 13.1u {vdd} 13.1002u 0)
bea0p   ea0in  ea0st  v = v(gatea) * {vdd} / (1 + exp(200 * (v(level) - v(ramp))))
veb0s   eb0st  0      pwl(0 0 3.2u 0 3.2002u {vdd} 4.3u {vdd} 4.3002u 0 13.1u 0 13.1002u {vdd})
beb0p   eb0in  eb0st  v = v(gateb) * {vdd} / (1 + exp(200 * (v(level) - v(ramp))))
vea1s   ea1in  0      pwl(0 0 12.0u 0 12.0002u {vdd} 13.1u {vdd} 13.1002u 0)
veb1s   eb1in  0      pwl(0 0 13.1u 0 13.1002u {vdd})
vcals   calin  0      pwl(0 0 10.9u 0 10.9002u {vdd} 12.0u {vdd} 12.0002u 0)

xaen    aens   aen    vdd 0 bench_driver
xcal    calin  cal    vdd 0 bench_driver
xea0    ea0in  ea0    vdd 0 error_driver
xeb0    eb0in  eb0    vdd 0 error_driver
xea1    ea1in  ea1    vdd 0 error_driver
xeb1    eb1in  eb1    vdd 0 error_driver

* ------------------------------------------------------------------
* DCO and its counters' inputs
* ------------------------------------------------------------------
xdco    vddco 0 aen vref cal
+ ea0 ea1 ea1 ea1 ea1 ea1 ea1 ea1 0 0 0 0 0 0 0
+ eb0 eb1 eb1 eb1 eb1 eb1 eb1 eb1 0 0 0 0 0 0 0
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ dco
xin     p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd 0 counter_inputs15

.save v(xdco.n0) v(ea0) v(eb0) i(vidco) v(xdco.vs) v(xdco.vdco)
.tran 1n 16.8u
.control
run
wrdata dco_ring.txt v(xdco.n0) v(ea0) v(eb0) i(vidco) v(xdco.vs) v(xdco.vdco)
.endc
.end
