* ==========================================================================
* clkgen.spice  Two-phase counter clock and counter rail header
* ==========================================================================

.subckt clkgen vdd vss aen clk_in clk clkb vcnt

* ---- Enable and headers ----------------------------------------------------
XM1  aen_b  aen    vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ always on, hvt for leakage
XM2  aen_b  aen    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* Both headers are 20 fingers of 10 um so that the edge current of 45
* counters (about 2 mA peak, estimated) drops little. Each leaks about 20 nA
* when off at ff and 125 C.
XM3  vcnt   aen_b  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=20 $ 20 ohm on, counters' rail
XM4  vclock aen_b  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=20 $ 20 ohm on, clock drivers

* ---- Input inverter --------------------------------------------------------
XM5  in_b   clk_in vclock vclock sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 2.4x nfet
XM6  in_b   clk_in vss  vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ drives one inverter and one pass gate

* ---- Phase split -----------------------------------------------------------
* The clk side goes through an always-on pass gate and the clkb side through
* an inverter of about the same delay. The weak cross-coupled pair then pulls
* the two crossings together.
XM7  pre_clk  vss    in_b vclock sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ matches inverter delay
XM8  pre_clk  vclock in_b vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ matches inverter delay

XM9  pre_clkb in_b vclock vclock sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ fanout 4 to driver
XM10 pre_clkb in_b vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ fanout 4 to driver

XM11 pre_clkb pre_clk vclock vclock sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak, aligns crossings
XM12 pre_clkb pre_clk vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, aligns crossings
XM13 pre_clk  pre_clkb vclock vclock sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak, aligns crossings
XM14 pre_clk  pre_clkb vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, aligns crossings

* ---- Output drivers --------------------------------------------------------
XM15 clk    pre_clk  vclock vclock sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.5 pF tree, 2.4x nfet
XM16 clk    pre_clk  vss    vss    sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF tree in 0.4 ns
XM17 clkb   pre_clkb vclock vclock sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.5 pF tree, 2.4x nfet
XM18 clkb   pre_clkb vss    vss    sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF tree in 0.4 ns

* ---- Power-down clamps -----------------------------------------------------
XM19 clk    aen_b  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, holds a dead net
XM20 clkb   aen_b  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, holds a dead net

* ---- Wire load -------------------------------------------------------------
Cwire_in   in_b     vss 3f
Cwire_pre1 pre_clk  vss 3f
Cwire_pre2 pre_clkb vss 3f

* Clock tree over the core, 45 taps of about 5 fF each
Cwire_clk  clk      vss 225f
Cwire_clkb clkb     vss 225f

.ends clkgen
