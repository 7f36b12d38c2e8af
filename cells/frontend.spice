* ==========================================================================
* frontend.spice   PNP bias mirror and reference divider
* ==========================================================================
.subckt frontend vdd vss aen iptat vref vbe vdiv

* ---- enable ----------------------------------------------------------------
XMNI   aenb aen  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMPI   aenb aen  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- header ----------------------------------------------------------------
* Opening the header also opens the input branch, so the chip's sink stops.
XMPH   vdh  aenb vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input branch ----------------------------------------------------------
* The pin drives the cascode gates and sits one resistor drop (about 0.2 V at
* 2 uA) below the mirror gate pm, which keeps both input devices saturated.
* lvt devices leave room for the chip's cascoded sink at 1.62 V.
XMPA   ia   pm    vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB   pm   iptat ia   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC    pm   iptat vss       sky130_fd_pr__res_high_po   w=0.35 l=100

* ---- output mirror, 1:8 ----------------------------------------------------
* Eight unit devices, each its own instance for matching
XMO1   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO7   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO8   oa   pm   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8   vbe  iptat oa   vdh  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- sensing transistor ----------------------------------------------------
XQ1    vss  vss  vbe       sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- divider ---------------------------------------------------------------
* The switch sits at the top, so its on-resistance depends on VREF and not on
* VDD. It is wide because its drift moves VDIV directly.
XMPS   dt   aenb vref vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 ad=5.8  as=5.8  pd=40.6 ps=40.6

* Five units on top and seven below give 0.583 and a Thevenin resistance of
* 14.6 kohm. Unit 5 kohm, w=1.41 for matching.
XRT1   dt   d1   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRT2   d1   d2   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRT3   d2   d3   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRT4   d3   d4   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRT5   d4   vdiv vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB1   vdiv b1   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB2   b1   b2   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB3   b2   b3   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB4   b3   b4   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB5   b4   b5   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB6   b5   b6   vss  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRB7   b6   vss  vss  sky130_fd_pr__res_high_po w=1.41 l=20.5

* ---- wire load -------------------------------------------------------------
Cw1    pm   vss  20f
Cw2    vbe  vss  10f
Cw3    vdiv vss  10f
.ends
