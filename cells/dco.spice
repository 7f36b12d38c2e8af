* ==========================================================================
* dco.spice   DCO ring with thirty switched unit currents
* ==========================================================================

* ---- unit current ----------------------------------------------------------
* The source never stops. Its current is steered to x while e is high and to
* y while e is low, and ring B's units are wired with x and y swapped, so both
* rings switch the same devices. A drain switch alone would dump node a's
* charge into vs at every turn-on, adding to an ea pulse and taking from an eb
* pulse. Both switch gates come from the unit's own inverters, because a pfet
* switch on vs turns at about 0.25 V, and the slower edges of e stretched ring
* B's pulses against ring A's by about 3 %.
.subckt dco_unit vdco vss x y pbias e
XMI   e1    e     vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMJ   e1    e     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMK   e2    e1    vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XML   e2    e1    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMS   a     pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.7  l=2.8  ad=0.1  as=0.2  pd=1.0  ps=2.0  $ W/L 1/4 keeps it saturated at ss and -40 C
XMX   x     e1    a     vdco  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.4  ps=0.7  $ minimum, shares node a
XMY   y     e2    a     vdco  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.4  ps=0.7  $ minimum, shares node a
.ends

* ==========================================================================
.subckt dco vdd vss aen vref cal
+ ea0 ea1 ea2 ea3 ea4 ea5 ea6 ea7 ea8 ea9 ea10 ea11 ea12 ea13 ea14
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14

* ---- enable and header -----------------------------------------------------
XMNI  aenb  aen   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMPI  aenb  aen   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2  $ 2x nfet
XMPH  vdco  aenb  vdd   vdd   sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to about 40 uA at ff and 125 C, hvt for leakage

* ---- unit bias -------------------------------------------------------------
* VREF drives a gate only, so the pin carries no DC current.
XMNR  pbias vref  sr    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves more of VREF across the resistor at ss and -40 C
XRR   sr    vss   vss         sky130_fd_pr__res_high_po   w=0.35 l=900                                   $ sets four units of current
XMD0  pbias pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.7  l=2.8  ad=0.2  as=0.2  pd=2.0  ps=2.0  $ unit source
XMD1  pbias pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.7  l=2.8  ad=0.2  as=0.2  pd=2.0  ps=2.0  $ unit source
XMD2  pbias pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.7  l=2.8  ad=0.2  as=0.2  pd=2.0  ps=2.0  $ unit source
XMD3  pbias pbias vdco  vdco  sky130_fd_pr__pfet_01v8     w=0.7  l=2.8  ad=0.2  as=0.2  pd=2.0  ps=2.0  $ unit source

* ---- dump ------------------------------------------------------------------
* Carries every unit that is not on vs. A diode at about the ring's own vs keeps
* node a of each unit still when its current changes side.
XMDN  dump  dump  vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ within 50 mV of vs at tt

* ---- ring A units ----------------------------------------------------------
XA0   vdco vss vs   dump pbias ea0   dco_unit
XA1   vdco vss vs   dump pbias ea1   dco_unit
XA2   vdco vss vs   dump pbias ea2   dco_unit
XA3   vdco vss vs   dump pbias ea3   dco_unit
XA4   vdco vss vs   dump pbias ea4   dco_unit
XA5   vdco vss vs   dump pbias ea5   dco_unit
XA6   vdco vss vs   dump pbias ea6   dco_unit
XA7   vdco vss vs   dump pbias ea7   dco_unit
XA8   vdco vss vs   dump pbias ea8   dco_unit
XA9   vdco vss vs   dump pbias ea9   dco_unit
XA10  vdco vss vs   dump pbias ea10  dco_unit
XA11  vdco vss vs   dump pbias ea11  dco_unit
XA12  vdco vss vs   dump pbias ea12  dco_unit
XA13  vdco vss vs   dump pbias ea13  dco_unit
XA14  vdco vss vs   dump pbias ea14  dco_unit

* ---- ring B units ----------------------------------------------------------
XB0   vdco vss dump vs   pbias eb0   dco_unit
XB1   vdco vss dump vs   pbias eb1   dco_unit
XB2   vdco vss dump vs   pbias eb2   dco_unit
XB3   vdco vss dump vs   pbias eb3   dco_unit
XB4   vdco vss dump vs   pbias eb4   dco_unit
XB5   vdco vss dump vs   pbias eb5   dco_unit
XB6   vdco vss dump vs   pbias eb6   dco_unit
XB7   vdco vss dump vs   pbias eb7   dco_unit
XB8   vdco vss dump vs   pbias eb8   dco_unit
XB9   vdco vss dump vs   pbias eb9   dco_unit
XB10  vdco vss dump vs   pbias eb10  dco_unit
XB11  vdco vss dump vs   pbias eb11  dco_unit
XB12  vdco vss dump vs   pbias eb12  dco_unit
XB13  vdco vss dump vs   pbias eb13  dco_unit
XB14  vdco vss dump vs   pbias eb14  dco_unit

* ---- calibration units ----------------------------------------------------
* Nine units, because gD falls to 0.245 count at ss and -40 C in the
* converter and a window of 20 cycles must still see 40 counts of
* difference within a wait of 64 cycles. Eight gave 39.2.
XC0   vdco vss vs   dump pbias cal   dco_unit
XC1   vdco vss vs   dump pbias cal   dco_unit
XC2   vdco vss vs   dump pbias cal   dco_unit
XC3   vdco vss vs   dump pbias cal   dco_unit
XC4   vdco vss vs   dump pbias cal   dco_unit
XC5   vdco vss vs   dump pbias cal   dco_unit
XC6   vdco vss vs   dump pbias cal   dco_unit
XC7   vdco vss vs   dump pbias cal   dco_unit
XC8   vdco vss vs   dump pbias cal   dco_unit

* ---- ring ------------------------------------------------------------------
X0    vs vdco vss n14  n0   p0   dco_cell
X1    vs vdco vss n0   n1   p1   dco_cell
X2    vs vdco vss n1   n2   p2   dco_cell
X3    vs vdco vss n2   n3   p3   dco_cell
X4    vs vdco vss n3   n4   p4   dco_cell
X5    vs vdco vss n4   n5   p5   dco_cell
X6    vs vdco vss n5   n6   p6   dco_cell
X7    vs vdco vss n6   n7   p7   dco_cell
X8    vs vdco vss n7   n8   p8   dco_cell
X9    vs vdco vss n8   n9   p9   dco_cell
X10   vs vdco vss n9   n10  p10  dco_cell
X11   vs vdco vss n10  n11  p11  dco_cell
X12   vs vdco vss n11  n12  p12  dco_cell
X13   vs vdco vss n12  n13  p13  dco_cell
X14   vs vdco vss n13  n14  p14  dco_cell

* ---- start kick ------------------------------------------------------------
* Without it the ring sat at its DC point for up to 1.4 us after aen at ss and
* -40 C, because every stage rises together from the clamped state.
XMKK  n0    aen   n0    vss   sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a third of node n0's capacitance

* ---- power-down clamps -----------------------------------------------------
XMCB  pbias aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ starts the sources fully on
XMCS  vs    aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC0   p0   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC1   p1   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC2   p2   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC3   p3   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC4   p4   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC5   p5   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC6   p6   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC7   p7   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC8   p8   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC9   p9   aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC10  p10  aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC11  p11  aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC12  p12  aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC13  p13  aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum
XMC14  p14  aenb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ minimum

* ---- wire load -------------------------------------------------------------
Cwvs  vs    vss   40f
Cwdp  dump  vss   40f
Cwpb  pbias vss   20f
Cwp0  p0   vss   10f
Cwp1  p1   vss   10f
Cwp2  p2   vss   10f
Cwp3  p3   vss   10f
Cwp4  p4   vss   10f
Cwp5  p5   vss   10f
Cwp6  p6   vss   10f
Cwp7  p7   vss   10f
Cwp8  p8   vss   10f
Cwp9  p9   vss   10f
Cwp10 p10  vss   10f
Cwp11 p11  vss   10f
Cwp12 p12  vss   10f
Cwp13 p13  vss   10f
Cwp14 p14  vss   10f
.ends dco
