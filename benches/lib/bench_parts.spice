* ------------------------------------------------------------------
* bench_parts.spice  chip-side drivers and bias sink for benches
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Logic-level driver, two inverters on the chip's VDD
* ------------------------------------------------------------------
.subckt bench_driver in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_driver

* ------------------------------------------------------------------
* PTAT bias sink of the chip, cascoded nfet mirror
* ------------------------------------------------------------------
* The chip sinks iref at 300.15 K, scaled with absolute temperature,
* from the IP's iptat pin. Long devices give the output resistance of
* tens of megohms that the IP may rely on.
.subckt iptat_sink out vdd vss iref=2u
bin   vdd gate  i={iref}*(temper+273.15)/300.15
xcin  gate casg dtail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio  dtail gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir  tail gate vss  vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas  out  casg tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wide-swing cascode bias, a quarter of the mirror's W/L
bcas  vdd casg i={iref}*(temper+273.15)/300.15
xcb   casg casg vss  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends iptat_sink

* ------------------------------------------------------------------
* Datapath inputs, one gate and its wire on each counter output
* ------------------------------------------------------------------
.subckt input_load15 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 vss
c0  y0  vss 5f
c1  y1  vss 5f
c2  y2  vss 5f
c3  y3  vss 5f
c4  y4  vss 5f
c5  y5  vss 5f
c6  y6  vss 5f
c7  y7  vss 5f
c8  y8  vss 5f
c9  y9  vss 5f
c10 y10 vss 5f
c11 y11 vss 5f
c12 y12 vss 5f
c13 y13 vss 5f
c14 y14 vss 5f
.ends input_load15

* ------------------------------------------------------------------
* Phase inputs of the error counters, their four gates on each phase
* ------------------------------------------------------------------
* The same devices as the counter's FF1 input pair and phase inverter.
.subckt counter_input d vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 n2 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
c1  n1 vss 2f
c2  n2 vss 2f
.ends counter_input

.subckt counter_inputs15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdd vss
x0  d0   vdd vss counter_input
x1  d1   vdd vss counter_input
x2  d2   vdd vss counter_input
x3  d3   vdd vss counter_input
x4  d4   vdd vss counter_input
x5  d5   vdd vss counter_input
x6  d6   vdd vss counter_input
x7  d7   vdd vss counter_input
x8  d8   vdd vss counter_input
x9  d9   vdd vss counter_input
x10 d10  vdd vss counter_input
x11 d11  vdd vss counter_input
x12 d12  vdd vss counter_input
x13 d13  vdd vss counter_input
x14 d14  vdd vss counter_input
.ends counter_inputs15
