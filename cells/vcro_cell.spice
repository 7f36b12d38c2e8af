* ==========================================================================
* vcro_cell.spice   VCRO delay cell with level-restoring buffer
* ==========================================================================
* vs steering node (ring top), vdd buffer rail, in ring input, pin pre-charge input (node three back), out ring node, ph full-swing phase
.subckt vcro_cell vs vdd vss in pin out ph

* ---- ring inverter ---------------------------------------------------------
* lvt devices at l=4 run well above threshold at vs near 0.95 V. The long
* channel also sets most of the node capacitance for an f0 near 4 MHz.
XMN1  out in   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP1  out in   vs  vs  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4    ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- pre-charge inverter ---------------------------------------------------
XMN2  out pin  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP2  out pin  vs  vs  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4    ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- edge sharpener on vs --------------------------------------------------
* Both inverters run from vs, so the slow ring edge costs almost no crowbar
* current. l=1 because at l=0.35 their lvt off-current (about 0.36 uA a cell at
* ff and 125 C) pulled the steering node down and slowed the ring below 2 MHz.
XMN3  xb  out  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP3  xb  out  vs  vs  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMN7  x   xb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP7  x   xb   vs  vs  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- level shifter to vdd --------------------------------------------------
* The pull-downs see only vs on the gate, so they are wide lvt devices against
* long, narrow pull-ups.
XMN4  la  x    vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5  lb  xb   vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4  la  lb   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP5  lb  la   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.4  ps=1.4

* ---- output inverter -------------------------------------------------------
* Sized for one counter input (about 16 fF with wire)
XMN6  ph  la   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMP6  ph  la   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2  ps=2.2

* ---- wire load -------------------------------------------------------------
Cwire out vss 2f
.ends
