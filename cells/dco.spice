* ==========================================================================
* dco.spice   DCO ring with switched unit currents
* ==========================================================================

* ---- speed unit ------------------------------------------------------------
* The source is switched at its drain, so its gate never moves and the
* current stops as soon as the switch opens. Source and switch are kept small
* because the charge on node a is dumped into vs at every turn-on.
.subckt dco_speed_unit vdco vss vs pbias e
XMI   e_b  e     vdco vdco sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum, drives one switch gate
XMJ   e_b  e     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMS   a    pbias vdco vdco sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, short to keep node a small
XMW   vs   e_b   a    vdco sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum switch, least feedthrough
.ends

* ---- slow unit -------------------------------------------------------------
* The pfet switch starves once vs falls to about its threshold, so with
* every eb bit high the sinks cannot pull vs low enough to stop the ring.
.subckt dco_slow_unit vdco vss vs nbias e
XMI   e_b  e     vdco vdco sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum, drives one switch gate
XMJ   e_b  e     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMW   y    e_b   vs   vdco sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2  $ well on vdco raises the floor
XMS   y    nbias vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.6  ps=1.6  $ unit sink, short to keep node y small
.ends

* ==========================================================================
.subckt dco vr vdd vss aen cal
+ ea0 ea1 ea2 ea3 ea4 ea5 ea6 ea7 ea8 ea9 ea10 ea11 ea12 ea13 ea14
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14

* ---- enable and header -----------------------------------------------------
XMNI  aenb  aen   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMPI  aenb  aen   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2  $ 2x nfet
XMPH  vdco  aenb  vdd   vdd   sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries up to about 50 uA, hvt for leakage

* ---- unit bias -------------------------------------------------------------
* The reference is vr across res_high_po, so VDD does not move the unit
* current. It has no enable switch because vrail clamps vr in power-down. Do
* not add a series nfet here, since at ss and -40 C it starves the reference.
XRREF vr    nbias vss         sky130_fd_pr__res_high_po   w=0.35 l=105                                 $ about 4.6 uA into the diode
XMND  nbias nbias vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.6  ps=1.6  $ unit sink diode
XMNC  pbias nbias vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.6  ps=1.6  $ about half a unit, saves supply current
XMPD  pbias pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit source, same density

* ---- base current ----------------------------------------------------------
* Four units set the idle frequency near 8 MHz.
XMB0  vs    pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XMB1  vs    pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XMB2  vs    pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XMB3  vs    pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source

* ---- speed units -----------------------------------------------------------
XA0   vdco vss vs pbias ea0  dco_speed_unit
XA1   vdco vss vs pbias ea1  dco_speed_unit
XA2   vdco vss vs pbias ea2  dco_speed_unit
XA3   vdco vss vs pbias ea3  dco_speed_unit
XA4   vdco vss vs pbias ea4  dco_speed_unit
XA5   vdco vss vs pbias ea5  dco_speed_unit
XA6   vdco vss vs pbias ea6  dco_speed_unit
XA7   vdco vss vs pbias ea7  dco_speed_unit
XA8   vdco vss vs pbias ea8  dco_speed_unit
XA9   vdco vss vs pbias ea9  dco_speed_unit
XA10  vdco vss vs pbias ea10 dco_speed_unit
XA11  vdco vss vs pbias ea11 dco_speed_unit
XA12  vdco vss vs pbias ea12 dco_speed_unit
XA13  vdco vss vs pbias ea13 dco_speed_unit
XA14  vdco vss vs pbias ea14 dco_speed_unit

* ---- calibration units, Ncal = 4 -------------------------------------------
XC0   vdco vss vs pbias cal  dco_speed_unit
XC1   vdco vss vs pbias cal  dco_speed_unit
XC2   vdco vss vs pbias cal  dco_speed_unit
XC3   vdco vss vs pbias cal  dco_speed_unit

* ---- slow units ------------------------------------------------------------
XB0   vdco vss vs nbias eb0  dco_slow_unit
XB1   vdco vss vs nbias eb1  dco_slow_unit
XB2   vdco vss vs nbias eb2  dco_slow_unit
XB3   vdco vss vs nbias eb3  dco_slow_unit
XB4   vdco vss vs nbias eb4  dco_slow_unit
XB5   vdco vss vs nbias eb5  dco_slow_unit
XB6   vdco vss vs nbias eb6  dco_slow_unit
XB7   vdco vss vs nbias eb7  dco_slow_unit
XB8   vdco vss vs nbias eb8  dco_slow_unit
XB9   vdco vss vs nbias eb9  dco_slow_unit
XB10  vdco vss vs nbias eb10 dco_slow_unit
XB11  vdco vss vs nbias eb11 dco_slow_unit
XB12  vdco vss vs nbias eb12 dco_slow_unit
XB13  vdco vss vs nbias eb13 dco_slow_unit
XB14  vdco vss vs nbias eb14 dco_slow_unit

* ---- ring ------------------------------------------------------------------
X0    vs vdco vss n14 n12 n0  p0  vcro_cell
X1    vs vdco vss n0  n13 n1  p1  vcro_cell
X2    vs vdco vss n1  n14 n2  p2  vcro_cell
X3    vs vdco vss n2  n0  n3  p3  vcro_cell
X4    vs vdco vss n3  n1  n4  p4  vcro_cell
X5    vs vdco vss n4  n2  n5  p5  vcro_cell
X6    vs vdco vss n5  n3  n6  p6  vcro_cell
X7    vs vdco vss n6  n4  n7  p7  vcro_cell
X8    vs vdco vss n7  n5  n8  p8  vcro_cell
X9    vs vdco vss n8  n6  n9  p9  vcro_cell
X10   vs vdco vss n9  n7  n10 p10 vcro_cell
X11   vs vdco vss n10 n8  n11 p11 vcro_cell
X12   vs vdco vss n11 n9  n12 p12 vcro_cell
X13   vs vdco vss n12 n10 n13 p13 vcro_cell
X14   vs vdco vss n13 n11 n14 p14 vcro_cell

* ---- power-down clamps -----------------------------------------------------
XMCB  nbias aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ keeps the sinks off
XMCS  vs    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC0  p0    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC1  p1    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC2  p2    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC3  p3    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC4  p4    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC5  p5    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC6  p6    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC7  p7    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC8  p8    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC9  p9    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC10 p10   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC11 p11   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC12 p12   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC13 p13   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC14 p14   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum

* ---- wire load -------------------------------------------------------------
Cwvs  vs    vss   30f
Cwpb  pbias vss   10f
Cwnb  nbias vss   10f
Cwp0  p0    vss   10f
Cwp1  p1    vss   10f
Cwp2  p2    vss   10f
Cwp3  p3    vss   10f
Cwp4  p4    vss   10f
Cwp5  p5    vss   10f
Cwp6  p6    vss   10f
Cwp7  p7    vss   10f
Cwp8  p8    vss   10f
Cwp9  p9    vss   10f
Cwp10 p10   vss   10f
Cwp11 p11   vss   10f
Cwp12 p12   vss   10f
Cwp13 p13   vss   10f
Cwp14 p14   vss   10f
.ends dco
