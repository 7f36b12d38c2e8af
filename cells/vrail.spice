* ==========================================================================
* vrail.spice   Ring supply from a VREF-biased diode shunt
* ==========================================================================
.subckt vrail vdd vss aen vref vr

* ---- enable ----------------------------------------------------------------
XMNI   aenb aen  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMPI   aenb aen  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- header ----------------------------------------------------------------
XMPH   vdh  aenb vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---- reference current -----------------------------------------------------
* VREF only drives gates, so the pin carries no DC current. About 2.3 uA.
XMNK   pb   vref kx   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR   kx   vref sr   vss  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS    sr   vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=225

* ---- cascode bias ----------------------------------------------------------
XMP1   n1   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2   pc   pb   n1   vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC    pc   pb   vss       sky130_fd_pr__res_high_po   w=0.35 l=100

* ---- output source, 1:13 ---------------------------------------------------
* No output cascode, because VR reaches about 1.34 V at ss, 1.62 V and -40 C.
XMS1   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9   vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS10  vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS11  vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS12  vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS13  vr   pc   vdh  vdh  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- diode shunt -----------------------------------------------------------
* Both diodes run near weak inversion, so VR falls about 1.7 mV/K and keeps
* the rings' overdrive against their threshold drift. The wide pfet also
* decouples VR.
XMRP   rm   rm   vr   vr   sky130_fd_pr__pfet_01v8_lvt w=200  l=4    ad=58   as=58   pd=400.6 ps=400.6
XMRN   rm   rm   vss  vss  sky130_fd_pr__nfet_01v8     w=50   l=4    ad=14.5 as=14.5 pd=100.6 ps=100.6

* ---- power-down clamp ------------------------------------------------------
XMNP   vr   aenb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ---- wire load -------------------------------------------------------------
Cw1    pc   vss  10f
Cw2    vr   vss  20f
.ends
