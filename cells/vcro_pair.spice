* ==========================================================================
* vcro_pair.spice   Matched VCRO pair with steering networks
* ==========================================================================
.subckt vcro_pair vr vdd vss aen vin_a vin_b pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14

* ---- enable ----------------------------------------------------------------
XMNI   aenb aen  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMPI   aenb aen  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- buffer header ---------------------------------------------------------
XMPH   vdb  aenb vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- steering networks -----------------------------------------------------
* Ring A's series resistor brings the VBE node (about 1.6 kohm) up to the
* divider's 14.6 kohm, so equal input currents give equal input shifts.
* R1 80 kohm and R2 30 kohm hold vs near 0.95 V (f0 near 4 MHz) from a rail of
* about 1.17 V. The steering node sits above the input, so each ring returns
* about 3 uA into its input source.
XRS    vin_a ia  vss  sky130_fd_pr__res_high_po w=1.41 l=53
XR1A   ia   vsa  vss  sky130_fd_pr__res_high_po w=0.35 l=80
XR2A   vr   vsa  vss  sky130_fd_pr__res_high_po w=0.35 l=30
XR1B   vin_b vsb vss  sky130_fd_pr__res_high_po w=0.35 l=80
XR2B   vr   vsb  vss  sky130_fd_pr__res_high_po w=0.35 l=30

* ---- ring A ----------------------------------------------------------------
XA0   vsa vdb vss na14  na12  na0   pa0   vcro_cell
XA1   vsa vdb vss na0   na13  na1   pa1   vcro_cell
XA2   vsa vdb vss na1   na14  na2   pa2   vcro_cell
XA3   vsa vdb vss na2   na0   na3   pa3   vcro_cell
XA4   vsa vdb vss na3   na1   na4   pa4   vcro_cell
XA5   vsa vdb vss na4   na2   na5   pa5   vcro_cell
XA6   vsa vdb vss na5   na3   na6   pa6   vcro_cell
XA7   vsa vdb vss na6   na4   na7   pa7   vcro_cell
XA8   vsa vdb vss na7   na5   na8   pa8   vcro_cell
XA9   vsa vdb vss na8   na6   na9   pa9   vcro_cell
XA10  vsa vdb vss na9   na7   na10  pa10  vcro_cell
XA11  vsa vdb vss na10  na8   na11  pa11  vcro_cell
XA12  vsa vdb vss na11  na9   na12  pa12  vcro_cell
XA13  vsa vdb vss na12  na10  na13  pa13  vcro_cell
XA14  vsa vdb vss na13  na11  na14  pa14  vcro_cell

* ---- ring B ----------------------------------------------------------------
XB0   vsb vdb vss nb14  nb12  nb0   pb0   vcro_cell
XB1   vsb vdb vss nb0   nb13  nb1   pb1   vcro_cell
XB2   vsb vdb vss nb1   nb14  nb2   pb2   vcro_cell
XB3   vsb vdb vss nb2   nb0   nb3   pb3   vcro_cell
XB4   vsb vdb vss nb3   nb1   nb4   pb4   vcro_cell
XB5   vsb vdb vss nb4   nb2   nb5   pb5   vcro_cell
XB6   vsb vdb vss nb5   nb3   nb6   pb6   vcro_cell
XB7   vsb vdb vss nb6   nb4   nb7   pb7   vcro_cell
XB8   vsb vdb vss nb7   nb5   nb8   pb8   vcro_cell
XB9   vsb vdb vss nb8   nb6   nb9   pb9   vcro_cell
XB10  vsb vdb vss nb9   nb7   nb10  pb10  vcro_cell
XB11  vsb vdb vss nb10  nb8   nb11  pb11  vcro_cell
XB12  vsb vdb vss nb11  nb9   nb12  pb12  vcro_cell
XB13  vsb vdb vss nb12  nb10  nb13  pb13  vcro_cell
XB14  vsb vdb vss nb13  nb11  nb14  pb14  vcro_cell

* ---- power-down clamps -----------------------------------------------------
* Phases are held low while the buffer rail is headed off.
XMCA0   pa0   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA1   pa1   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA2   pa2   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA3   pa3   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA4   pa4   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA5   pa5   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA6   pa6   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA7   pa7   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA8   pa8   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA9   pa9   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA10  pa10  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA11  pa11  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA12  pa12  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA13  pa13  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCA14  pa14  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB0   pb0   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB1   pb1   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB2   pb2   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB3   pb3   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB4   pb4   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB5   pb5   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB6   pb6   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB7   pb7   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB8   pb8   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB9   pb9   aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB10  pb10  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB11  pb11  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB12  pb12  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB13  pb13  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCB14  pb14  aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ---- wire load -------------------------------------------------------------
Cwa    vsa  vss  30f
Cwb    vsb  vss  30f
.ends
