* ==========================================================================
* vrail.spice   Ring supply from a replica stack, no amplifier
* ==========================================================================
.subckt vrail vdd vss aen vref vr

* ---- enable ----------------------------------------------------------------
XMNI   aenb aen  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMPI   aenb aen  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- header ----------------------------------------------------------------
XMPH   vdh  aenb vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- reference current -----------------------------------------------------
* VREF only drives gates, so the pin carries no DC current. About 1.9 uA.
XMNK   pb   vref kx   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR   kx   vref sr   vss  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS    sr   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=225

* ---- cascode bias ----------------------------------------------------------
* pb sits one resistor drop (about 0.18 V) below pc and biases the cascodes.
XMP1   n1   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2   pc   pb   n1   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC    pc   pb   vss       sky130_fd_pr__res_high_po   w=0.35 l=100

* ---- output source, 1:6 ----------------------------------------------------
XMS1   n2   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2   n2   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3   n2   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4   n2   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5   n2   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6   n2   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1   vr   pb   n2   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2   vr   pb   n2   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3   vr   pb   n2   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4   vr   pb   n2   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK5   vr   pb   n2   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK6   vr   pb   n2   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- replica stack and drop ------------------------------------------------
* The ring cell's lvt pair, widened to carry what the rings leave of the
* source current. Its Vgs sum falls about 1.9 mV/K, which holds the rings'
* K/f against their own threshold drift. The drop is set by the VREF-derived
* current.
XRD    vr   rp   vss       sky130_fd_pr__res_high_po   w=0.35 l=10
XMRP   rm   rm   rp   rp   sky130_fd_pr__pfet_01v8_lvt w=24   l=4    ad=6.96 as=6.96 pd=48.6 ps=48.6
XMRN   rm   rm   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=4    ad=3.48 as=3.48 pd=24.6 ps=24.6

* ---- power-down clamp ------------------------------------------------------
XMNP   vr   aenb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ---- wire load -------------------------------------------------------------
Cw1    pc   vss  10f
Cw2    vr   vss  20f
.ends
