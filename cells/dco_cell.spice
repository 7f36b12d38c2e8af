* ==========================================================================
* dco_cell.spice   DCO delay cell with level-restoring buffer
* ==========================================================================
.subckt dco_cell vs vdd vss in out ph

* ---- ring inverter ---------------------------------------------------------
* Wide, short standard devices run near weak inversion at a few microamps, so
* vs moves little with the unit count and f stays close to linear in current.
* lvt devices here leaked enough at ff and 125 C to slow the ring to a few MHz.
XMN1  out in   vss vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ node charge for 8 MHz at 15 units
XMP1  out in   vs  vs  sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x nfet

* ---- edge sharpener on vs --------------------------------------------------
* l=0.5 because at l=1 the slow edges doubled the level shifter's crowbar
* current at vs near 0.7 V.
XMN3  xb  out  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4  ps=1.4  $ longer than minimum against leakage at ff and 125 C
XMP3  xb  out  vs  vs  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4  ps=1.4  $ same
XMN7  x   xb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4  ps=1.4  $ same
XMP7  x   xb   vs  vs  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.2  ps=2.2  $ 2x nfet

* ---- level shifter to vdd --------------------------------------------------
* vs is only about 0.5 V at ff and 125 C, so the pull-ups are long enough for
* the lvt pull-downs to win from that swing.
XMN4  la  x    vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sees only vs on its gate
XMN5  lb  xb   vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMP4  la  lb   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.4  ps=1.4  $ l=4, weak against the pull-down
XMP5  lb  la   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.4  ps=1.4  $ same

* ---- output inverter -------------------------------------------------------
XMN6  ph  la   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ one counter input and its wire
XMP6  ph  la   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2  $ 2x nfet

* ---- wire load -------------------------------------------------------------
Cwire out vss 2f
.ends
