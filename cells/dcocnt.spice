* ==========================================================================
* dcocnt.spice  DCO phase counter, 1-bit reset counter
* ==========================================================================

.subckt dcocnt vdd vss clk clkb hold d y

* ---- FF1 master, static C2MOS, open while clk is low -----------------------
* FF1 is static because the phase is asynchronous to the clock. A metastable
* master resolves while clk is high, and q1 is not sampled again until the
* next rising edge, a full cycle later.
XM1  a1       d        vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ stacked pfet, near minimum
XM2  master_b clk      a1   vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ minimum clock load
XM3  master_b clkb     a2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM4  a2       d        vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum phase load

XM5  master   master_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives slave, 2x nfet
XM6  master   master_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

XM7  a3       master   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
XM8  master_b clkb     a3   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM9  master_b clk      a4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM10 a4       master   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum

* ---- FF1 slave, static C2MOS, open while clk is high -----------------------
XM11 a5       master   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ stacked pfet, near minimum
XM12 q1b      clkb     a5   vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ minimum clock load
XM13 q1b      clk      a6   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM14 a6       master   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

XM15 q1       q1b      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives FF2 and the XNOR
XM16 q1       q1b      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

XM17 a7       q1       vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
XM18 q1b      clk      a7   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM19 q1b      clkb     a8   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM20 a8       q1       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum

* ---- FF2, dynamic C2MOS ----------------------------------------------------
XM21 a9       q1       vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ stacked pfet, near minimum
XM22 delay_b  clk      a9   vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ minimum clock load
XM23 delay_b  clkb     a10  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM24 a10      q1       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

XM25 a11      delay_b  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ stacked pfet, near minimum
XM26 q2       clkb     a11  vdd  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68 ps=1.68 $ minimum clock load
XM27 q2       clk      a12  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clock load
XM28 a12      delay_b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

XM29 q2b      q2       vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nfet
XM30 q2b      q2       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ---- Count XNOR, y_b = q2 ? q1 : q1b ---------------------------------------
XM35 y_b      q2       q1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XM36 y_b      q2b      q1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XM37 y_b      q2b      q1b  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XM38 y_b      q2       q1b  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate

* ---- Output NOR gate with hold clamp ---------------------------------------
* hold is driven from the always-on supply, so its nfet keeps y at vss even
* while the counters' own rail is switched off.
XM43 a13      hold     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair, rise near fall
XM44 y        y_b      a13  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair, rise near fall
XM45 y        y_b      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM46 y        hold     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, minimum

.ends dcocnt
