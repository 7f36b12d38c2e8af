* ==========================================================================
* dco.spice  DCO ring with current-steered error-bit units
* ==========================================================================

.subckt dco vr vdd vss aen cal
+ ea0 ea1 ea2 ea3 ea4 ea5 ea6 ea7 ea8 ea9 ea10 ea11 ea12 ea13 ea14
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14

* ---- Enable and header -----------------------------------------------------
XM1     aen_b     aen       vdd    vdd    sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ always on, hvt for leakage
XM2     aen_b     aen       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM3     vdco      aen_b     vdd    vdd    sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 10 mV drop at 20 uA

* ---- Bias from vr ----------------------------------------------------------
* The unit current is set by vr across a res_high_po, so the DCO gain does
* not follow VDD. All sources mirror one pfet diode.
XR1     vr        ref_top   vss    sky130_fd_pr__res_high_po w=0.35 l=250 $ about 2 uA into the diode
XM4     ref_top   aen       nref   vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the bias in power-down
XM5     nref      nref      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ 8 units, long for matching
XM6     pbias     nref      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ 8 units, long for matching
XM7     pbias     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ 8 units, sets 0.27 uA a unit

* ---- Ring current ----------------------------------------------------------
* The 15 eb units are steered into the ring while eb is low, so this sink
* takes exactly that current back out and leaves f0 to the base source.
XM8     vs        pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=9 $ base source, sets f0
XM9     vs        nref      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15 $ cancels the 15 eb units
XM10    dump      dump      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds dump near vs

* ---- Error-bit units -------------------------------------------------------
* Each unit current always flows and is only steered between vs and dump,
* so turn-on and turn-off are equally fast. A unit that is switched off
* instead discharges slowly and keeps the DCO fast after its bit falls.
* The switch pair sits in a well tied to its own source node. With the well
* on vdco the body effect starves the switch and the unit loses its current.
* speed unit 0
XM11    ea0_b     ea0       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM12    ea0_b     ea0       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM13    ea0_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM14    vs        ea0_b     ea0_s  ea0_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM15    dump      ea0       ea0_s  ea0_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 1
XM16    ea1_b     ea1       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM17    ea1_b     ea1       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM18    ea1_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM19    vs        ea1_b     ea1_s  ea1_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM20    dump      ea1       ea1_s  ea1_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 2
XM21    ea2_b     ea2       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM22    ea2_b     ea2       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM23    ea2_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM24    vs        ea2_b     ea2_s  ea2_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM25    dump      ea2       ea2_s  ea2_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 3
XM26    ea3_b     ea3       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM27    ea3_b     ea3       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM28    ea3_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM29    vs        ea3_b     ea3_s  ea3_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM30    dump      ea3       ea3_s  ea3_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 4
XM31    ea4_b     ea4       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM32    ea4_b     ea4       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM33    ea4_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM34    vs        ea4_b     ea4_s  ea4_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM35    dump      ea4       ea4_s  ea4_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 5
XM36    ea5_b     ea5       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM37    ea5_b     ea5       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM38    ea5_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM39    vs        ea5_b     ea5_s  ea5_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM40    dump      ea5       ea5_s  ea5_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 6
XM41    ea6_b     ea6       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM42    ea6_b     ea6       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM43    ea6_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM44    vs        ea6_b     ea6_s  ea6_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM45    dump      ea6       ea6_s  ea6_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 7
XM46    ea7_b     ea7       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM47    ea7_b     ea7       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM48    ea7_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM49    vs        ea7_b     ea7_s  ea7_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM50    dump      ea7       ea7_s  ea7_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 8
XM51    ea8_b     ea8       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM52    ea8_b     ea8       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM53    ea8_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM54    vs        ea8_b     ea8_s  ea8_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM55    dump      ea8       ea8_s  ea8_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 9
XM56    ea9_b     ea9       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM57    ea9_b     ea9       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM58    ea9_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM59    vs        ea9_b     ea9_s  ea9_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM60    dump      ea9       ea9_s  ea9_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 10
XM61    ea10_b    ea10      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM62    ea10_b    ea10      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM63    ea10_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM64    vs        ea10_b    ea10_s ea10_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM65    dump      ea10      ea10_s ea10_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 11
XM66    ea11_b    ea11      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM67    ea11_b    ea11      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM68    ea11_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM69    vs        ea11_b    ea11_s ea11_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM70    dump      ea11      ea11_s ea11_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 12
XM71    ea12_b    ea12      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM72    ea12_b    ea12      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM73    ea12_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM74    vs        ea12_b    ea12_s ea12_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM75    dump      ea12      ea12_s ea12_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 13
XM76    ea13_b    ea13      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM77    ea13_b    ea13      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM78    ea13_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM79    vs        ea13_b    ea13_s ea13_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM80    dump      ea13      ea13_s ea13_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* speed unit 14
XM81    ea14_b    ea14      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM82    ea14_b    ea14      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM83    ea14_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM84    vs        ea14_b    ea14_s ea14_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM85    dump      ea14      ea14_s ea14_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 0
XM86    eb0_b     eb0       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM87    eb0_b     eb0       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM88    eb0_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM89    vs        eb0       eb0_s  eb0_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM90    dump      eb0_b     eb0_s  eb0_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 1
XM91    eb1_b     eb1       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM92    eb1_b     eb1       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM93    eb1_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM94    vs        eb1       eb1_s  eb1_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM95    dump      eb1_b     eb1_s  eb1_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 2
XM96    eb2_b     eb2       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM97    eb2_b     eb2       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM98    eb2_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM99    vs        eb2       eb2_s  eb2_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM100   dump      eb2_b     eb2_s  eb2_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 3
XM101   eb3_b     eb3       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM102   eb3_b     eb3       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM103   eb3_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM104   vs        eb3       eb3_s  eb3_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM105   dump      eb3_b     eb3_s  eb3_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 4
XM106   eb4_b     eb4       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM107   eb4_b     eb4       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM108   eb4_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM109   vs        eb4       eb4_s  eb4_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM110   dump      eb4_b     eb4_s  eb4_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 5
XM111   eb5_b     eb5       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM112   eb5_b     eb5       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM113   eb5_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM114   vs        eb5       eb5_s  eb5_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM115   dump      eb5_b     eb5_s  eb5_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 6
XM116   eb6_b     eb6       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM117   eb6_b     eb6       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM118   eb6_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM119   vs        eb6       eb6_s  eb6_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM120   dump      eb6_b     eb6_s  eb6_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 7
XM121   eb7_b     eb7       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM122   eb7_b     eb7       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM123   eb7_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM124   vs        eb7       eb7_s  eb7_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM125   dump      eb7_b     eb7_s  eb7_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 8
XM126   eb8_b     eb8       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM127   eb8_b     eb8       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM128   eb8_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM129   vs        eb8       eb8_s  eb8_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM130   dump      eb8_b     eb8_s  eb8_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 9
XM131   eb9_b     eb9       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM132   eb9_b     eb9       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM133   eb9_s     pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM134   vs        eb9       eb9_s  eb9_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM135   dump      eb9_b     eb9_s  eb9_s  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 10
XM136   eb10_b    eb10      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM137   eb10_b    eb10      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM138   eb10_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM139   vs        eb10      eb10_s eb10_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM140   dump      eb10_b    eb10_s eb10_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 11
XM141   eb11_b    eb11      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM142   eb11_b    eb11      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM143   eb11_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM144   vs        eb11      eb11_s eb11_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM145   dump      eb11_b    eb11_s eb11_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 12
XM146   eb12_b    eb12      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM147   eb12_b    eb12      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM148   eb12_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM149   vs        eb12      eb12_s eb12_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM150   dump      eb12_b    eb12_s eb12_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 13
XM151   eb13_b    eb13      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM152   eb13_b    eb13      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM153   eb13_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM154   vs        eb13      eb13_s eb13_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM155   dump      eb13_b    eb13_s eb13_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* slow unit 14
XM156   eb14_b    eb14      vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM157   eb14_b    eb14      vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM158   eb14_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM159   vs        eb14      eb14_s eb14_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM160   dump      eb14_b    eb14_s eb14_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* Calibration forces Ncal = 4 speed units.
XM161   cal_b     cal       vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM162   cal_b     cal       vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM163   cal0_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM164   vs        cal_b     cal0_s cal0_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM165   dump      cal       cal0_s cal0_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM166   cal1_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM167   vs        cal_b     cal1_s cal1_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM168   dump      cal       cal1_s cal1_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM169   cal2_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM170   vs        cal_b     cal2_s cal2_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM171   dump      cal       cal2_s cal2_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM172   cal3_s    pbias     vdco   vdco   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit source
XM173   vs        cal_b     cal3_s cal3_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XM174   dump      cal       cal3_s cal3_s sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* ---- Ring ------------------------------------------------------------------
X0      vs vdco vss n14  n12  n0   p0   vcro_cell
X1      vs vdco vss n0   n13  n1   p1   vcro_cell
X2      vs vdco vss n1   n14  n2   p2   vcro_cell
X3      vs vdco vss n2   n0   n3   p3   vcro_cell
X4      vs vdco vss n3   n1   n4   p4   vcro_cell
X5      vs vdco vss n4   n2   n5   p5   vcro_cell
X6      vs vdco vss n5   n3   n6   p6   vcro_cell
X7      vs vdco vss n6   n4   n7   p7   vcro_cell
X8      vs vdco vss n7   n5   n8   p8   vcro_cell
X9      vs vdco vss n8   n6   n9   p9   vcro_cell
X10     vs vdco vss n9   n7   n10  p10  vcro_cell
X11     vs vdco vss n10  n8   n11  p11  vcro_cell
X12     vs vdco vss n11  n9   n12  p12  vcro_cell
X13     vs vdco vss n12  n10  n13  p13  vcro_cell
X14     vs vdco vss n13  n11  n14  p14  vcro_cell

* ---- Wire load -------------------------------------------------------------
Cwire_vs vs   vss 10f
Cwire_p0   p0   vss 10f
Cwire_p1   p1   vss 10f
Cwire_p2   p2   vss 10f
Cwire_p3   p3   vss 10f
Cwire_p4   p4   vss 10f
Cwire_p5   p5   vss 10f
Cwire_p6   p6   vss 10f
Cwire_p7   p7   vss 10f
Cwire_p8   p8   vss 10f
Cwire_p9   p9   vss 10f
Cwire_p10  p10  vss 10f
Cwire_p11  p11  vss 10f
Cwire_p12  p12  vss 10f
Cwire_p13  p13  vss 10f
Cwire_p14  p14  vss 10f

.ends dco
