====================
PIATEM design notes
====================

1. Design failures
==================

Each failure met while the first circuit was built is listed below with its
cause and its fix. Figures are from schematic simulations at typical (tt,
1.8 V, 27 C) unless another corner is named, and each names the run that
made it.

1.1 Ring pair, first cut
------------------------

The first ring pair ran at 3.0 MHz instead of 4 MHz, and its K/f was
U-shaped over temperature (0.90, 0.78, 0.76 and 0.86 per volt at -40, 27, 85
and 125 C, a spread of 17 %), so the reading error after a 27 and 85 C trim
was -10.1 C at -40 C and +9.8 C at 125 C (block deck of the front end, rail
and pair at five temperatures). At ff_hot the rail fell to 0.855 V and the
rings nearly stalled. The cause is the rail's replica, which falls about
1.9 mV/K and follows the fast threshold shift, together with curvature of
f(vin) that the rail's temperature coefficient alone cannot remove.
The second cut replaced the replica by a weak-inversion shunt of an lvt
pfet and a standard nfet diode, so that VR falls about 1.65 mV/K and holds
the rings' overdrive against their threshold drift. R1 and R2 became about
80 and 30 kohm, and the edge sharpener of the cell moved to l = 1, because
its leakage at ff_hot (0.36 uA a cell) had pulled the steering node down.
All three corners now run from -40 to 125 C between 2.7 and 5.8 MHz, and
f0 is 4.08 MHz at tt. K/f fell to about 0.40 per volt (4.1 LSB/C at the
6144 scale instead of 10). The sensor bench gives the error after trim as
3.06, 2.78 and 3.24 C at tt, ss_cold and ff_hot, within the 4.0 C limit,
and the supply shift as 1.59 C at ff_hot, over its 1.5 C limit (section
2.3 lists the records). A third
attempt is planned on the rail's temperature slope: the model of the ring
pair says that 0.2 mV/K of VR slope moves the -40 C error by about 2.8 C,
and each corner needs a different slope, so the slope must track process.

1.2 DCO, first cut
------------------

The first DCO idled at 2.79 MHz against 8 MHz and gave 0.155 count per
error-bit cycle against about 1, and four slow bits stopped it (block decks
of the DCO on an ideal 1.2 V rail). The ring cell runs at roughly
f = I^0.55, so at 8 MHz a unit of one count a cycle must be about a quarter
of the idle current, and the first cut's 0.27 uA units were far too small.
Its units were also switched into a dump node, which wasted their current.
The second cut uses units of about 1.1 uA, speed units switched at the drain
of a pfet source and slow units as switched nfet sinks. It idles at
8.30 MHz with a mean gain of 0.99 count (0.84 for a speed unit, 1.14 for a
slow unit) and never stops with all 15 slow bits high. It draws 49 uW
against a 30 uW budget, its speed gain collapses to 0.48 count at ss_cold,
and it idles at 4.23 MHz at ff_hot. The f = I^0.55 law of the shared ring
cell limits how linear a current-steered DCO can be.

1.3 Transient run time
----------------------

The first converter run had not finished 0.6 us of the conversion after
12 minutes. Two causes were found. A time step of 0.1 ns on the ``.tran``
line caps ngspice's largest step at 0.1 ns, which gave ten times the time
points on the ring pair (6021 against 631 for 0.6 us). With 45 clocked
counters the sparse solver dominated, and KLU ran the same 0.15 us of the
counters in 48 s against 130 s. Every transient now uses a 1 ns step and
KLU through the configuration's ``[spice]`` options. The converter's run
time is printed by the bench.

The whole sign-off run of 2026-12-19 then did not finish within CI's two
hours: with XSPICE devices in the deck ngspice cuts trtol to 1, and one
conversion had not ended after 88 minutes. The converter now sets
``xtrtol=7``, and a conversion at tt took 70.0 minutes on one thread with
four other runs on the machine (``signoff sim signoff/piatem.toml converter
--corner tt``, 2026-12-20). A deck of the first microsecond of that
conversion showed where the time goes: 3782 time points, 29401 Newton
iterations and 611 s, of which 429 s are device loading; the same deck with
the 45 counters replaced by their input gates took 64 s. Three cheaper
settings were tried on that deck. Device bypass cut it to 377 s, bypass
with an abstol of 0.1 nA to 291 s, and Gear integration made it slower
(836 s, 5999 time points). A whole conversion with bypass and that abstol
took 39.8 minutes, but both rings ran 0.09 % faster than with the default
settings and the code moved by 2 LSB (section 1.9). The whole sign-off run
of 2026-12-20 with the default settings then showed that they do not fit:
its six conversions took 69 to 80 minutes each under the run's own load,
one of them was still running after 98 minutes, and the run had passed
100 minutes when it was stopped. The converter bench therefore runs with
device bypass alone, the smaller of the two departures from the default
tolerances, and the figures it gives are reported as such. In the next
whole sign-off run (2026-12-20, fresh clone, bypass alone) a conversion
took 42 to 50 minutes, and at tt it gave code 1893 against an ideal of
1893.06 and rings 0.09 % faster than with the default settings (code 1892
against 1892.86). The two settings agree to 1 LSB on this circuit, which
is about the scatter of a single conversion (section 1.9).

1.4 Readings that depend on the measurement window
---------------------------------------------------

The sensor bench first measured the rings over 1.6 to 2.6 us after aen.
At ss_cold and 125 C that window held fewer than three rising edges of the
slowest ring, so the bench stopped. With the window widened to 1.6 to
3.1 us, the 27 C readings at tt moved by up to 1.1e-3 (0.024591 to 0.024869
at 1.8 V, 0.024620 to 0.025706 at 1.62 V), which is about 1 C at the
present K/f. The rings are therefore still drifting after 1.6 us, most
likely with the rail's large shunt diode, and every sensor figure carries
that uncertainty until the wake of the rail is shortened. The error after
trim at tt read 4.32 C with the short window and 3.06 C with the long one.

1.5 Wake criterion tighter than the rings' own scatter
------------------------------------------------------

The wake bench first held each ring to a band of 8.2e-4 on every period,
the reading change of 0.5 C at a K/f of 1 per volt. Under the clocked
counters the rings' periods scatter by up to 1.5e-3 in the steady state
(ring B at ff_hot), so the criterion was never met at tt (the post-script
stopped with "never settled") and gave 2.48 us at ff_hot, at the end of the
run. The band is now 1 % on every period for both rings and the DCO, as for
the DCO before. The common drift of the rings cancels in their ratio, and
the 0.5 C accuracy criterion stays on VBE. On the same waveforms of the
whole sign-off run the new criterion gives 0.97 us at tt and 0.94 us at
ff_hot.

1.6 Duplicate ring cell
-----------------------

The first DCO carried a private copy of ``vcro_cell``. ngspice ignores a
second definition of a subcircuit with only a warning, so the DCO silently
simulated the ring pair's cell. The copy was removed.

1.7 Wide ports in d_cosim
-------------------------

ngspice's Icarus bridge places the bits of a port wider than 32 bits in the
wrong order, and the upper bits of a 48-bit port never received a value. The
logic's d_cosim top therefore takes its 48 input bits as a 16-bit and a
32-bit port, joined inside.

1.8 Bias sink of the benches
----------------------------

The first cascoded PTAT sink delivered 1.56 uA for 1.7 uA at ss_cold,
because its diode and its mirror device sat at different drain voltages. The
diode is now cascoded like the output, and the sink delivers 1.70 uA from
0.35 V up with an output resistance above 100 Mohm.

1.9 Code error of a conversion and the DCO's unit gains
--------------------------------------------------------

The converter at tt (``signoff sim signoff/piatem.toml converter --corner
tt``, 2026-12-20, schematic) gave code 1892 and 368 uW. Its bench then took
the ideal from whole ring periods between the first and last rising edge
inside the window, 1891.92, an error of 0.08 LSB. The same conversion with
device bypass gave 1894 against 1891.50, an error of 2.5 LSB, above the
2 LSB of the typical row. Three causes were found on those runs'
waveforms, the first two from a one-off replay of ring A's and ring B's
crossings through ideal counters, a script that is not kept in the
project:

* The ideal's whole periods left out up to a ring period at each end of
  the 4 us window, about 0.8 period on these runs. The rings'
  frequencies scatter by about 0.2 % from one period to the next while
  the counters run, so that share alone moved the ideal by almost 1 LSB.
  The bench now takes each ring's frequency over exactly the window, with
  the partial periods at its edges (``measure::window_frequency``), and
  the same waveforms give ideals of 1892.86 (error 0.86 LSB) and 1891.44
  (error 2.56 LSB with bypass).
* The converter weights the window by the sinc2 triangle, the ideal by a
  flat mean, and with that scatter the two differ by about 1 LSB (triangle
  1891.90 against mean 1892.86 on the run without bypass, 1892.24 against
  1891.44 with it). The code follows the triangle to 0.1 LSB on the first
  run and to 1.8 LSB on the second.
* The DCO's units do not have equal gains. ``make char-dco`` at tt (the
  DCO on its own vrail, schematic, 2026-12-20) gives 0.89 count a unit and
  cycle for one speed unit, 0.82 for two, 1.17 for one slow unit and 1.26
  for two, so with one coefficient of 1.0 ring A's first-stage error is
  left at about 11 % and ring B's at about 17 %. The four calibration units
  together give only 0.64 because the DCO's current law compresses, so a
  calibration from four units would set c 50 % too high. At the other
  corners the mismatch differs: at ss_cold one speed unit gives 0.44
  and one slow unit 1.22, at ff_hot 0.68 and 0.79 (same run); the cause
  at ss_cold is headroom: the DCO's ring needs its source node vs at
  1.42 V there while the header leaves 1.58 V, so the speed units' pfet
  sources work in triode with 0.16 V across them, and the slow units'
  nfet sinks do not (tt: vs 1.34 V, vdco 1.77 V; the same deck with vs
  and vdco saved). Sources and base units
  four times wider, tried on a copy of the netlist at the three corners,
  did not help: the ring's current and vs rose with them, and the gains
  were 0.42 against 1.19 at ss_cold (8.64 MHz idle and 0.93 against 1.08
  at tt). That change was not kept.

The fixed c of 1.0 lies between the small-signal gains of the two kinds of
unit, and the logic keeps it. The next cut of the DCO must bring the slow
units' gain to the speed units' and calibrate with one or two units, and
the source of the rings' frequency scatter (the shared VR and the
counters' kick-back) must be found before the conversion rows can be
counted as met with margin.

2. Characterisation records
===========================

2.1 K/f of the ring pair
------------------------

``make char-vcro`` drives each ring through its real source resistance at
VDIV and VDIV +/- 50 mV. Its first run, on the first cut at tt, gave the
table below (schematic).

.. list-table::
   :header-rows: 1

   * - T (C)
     - VDD (V)
     - f0 A / B (MHz)
     - K/f A / B (1/V)
   * - -40
     - 1.8
     - 3.331 / 3.333
     - 0.901 / 0.892
   * - 27
     - 1.8
     - 2.969 / 2.969
     - 0.779 / 0.782
   * - 85
     - 1.8
     - 2.536 / 2.536
     - 0.760 / 0.759
   * - 125
     - 1.8
     - 2.055 / 2.055
     - 0.861 / 0.864
   * - 27
     - 1.62
     - 2.958 / 2.960
     - 0.780 / 0.777
   * - 27
     - 1.98
     - 2.970 / 2.970
     - 0.780 / 0.773

The spread of K/f was 17.0 % (A) and 16.1 % (B) over temperature and
0.2 % (A) and 1.05 % (B) over supply, against the 2 % that an uncancelled
drift may have. That result drove the second cut of the rail (section 1.1).
The second cut was characterised by ``make char-vcro`` at tt (``signoff sim
signoff/piatem.toml charvcro --corner tt``, 2026-12-20, schematic, 9 minutes
in all):

.. list-table::
   :header-rows: 1

   * - T (C)
     - VDD (V)
     - f0 A / B (MHz)
     - K/f A / B (1/V)
   * - -40
     - 1.8
     - 4.918 / 4.922
     - 0.560 / 0.555
   * - 27
     - 1.8
     - 3.996 / 4.000
     - 0.522 / 0.517
   * - 85
     - 1.8
     - 3.409 / 3.410
     - 0.506 / 0.503
   * - 125
     - 1.8
     - 3.073 / 3.073
     - 0.501 / 0.505
   * - 27
     - 1.62
     - 3.986 / 3.988
     - 0.518 / 0.515
   * - 27
     - 1.98
     - 4.001 / 4.003
     - 0.518 / 0.510

K/f now falls steadily with temperature instead of bowing, with a spread of
11.4 % (A) and 9.9 % (B) over temperature and 0.74 % (A) and 1.35 % (B) over
supply, and the two rings agree within 1 % at every point. The spread over
temperature is still five times the 2 % an uncancelled drift may have, so
the ratio's first-order cancellation carries the accuracy rows; the
remaining bow is what the sensor bench's error after trim shows (section
2.3). The K/f of 0.52 per volt at 27 C, from VDIV +/- 50 mV, is a little
above the 0.47 per volt that the sensor bench gives as the average over
-40 to 125 C (a reading change of 0.1109 for 0.2347 V of VBE - VDIV).

2.2 VBE and readings at typical
-------------------------------

The sensor bench at tt, in the whole sign-off run of the first circuit
(schematic), printed the following. The rings source about 2 uA into
each input, which lifts VBE some 8 to 13 mV above the kit's table and VDIV
to about 0.73 V.

.. list-table::
   :header-rows: 1

   * - T (C)
     - VBE (V)
     - VDIV (V)
     - fA / fB (MHz)
     - i(vin_a) / i(vin_b) (uA)
     - Error after trim (C)
   * - -40
     - 0.8589
     - 0.7405
     - 5.2699 / 4.9188
     - -1.98 / -3.48
     - -3.06
   * - 0
     - 0.7986
     - 0.7345
     - 4.5060 / 4.3149
     - -2.10 / -3.02
     - -2.25
   * - 27
     - 0.7565
     - 0.7302
     - 4.0753 / 3.9764
     - -2.16 / -2.70
     - 0
   * - 85
     - 0.6632
     - 0.7204
     - 3.3302 / 3.3763
     - -2.24 / -1.97
     - 0
   * - 125
     - 0.5969
     - 0.7133
     - 2.9119 / 3.0317
     - -2.27 / -1.47
     - -1.02

At 27 C the input currents were -2.15 / -2.68 uA at 1.62 V and -2.17 /
-2.70 uA at 1.98 V. The currents differ between the rings by up to 1.5 uA
and change with temperature in opposite directions, so RS cannot balance
them. Through the divider's 14.6 kohm that is several millivolts, the
second largest error term after the ring pair's K/f drift.

2.3 Records of the accuracy attempts
------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result (schematic)
   * - 1
     - First cut: replica rail, R1/R2 150/100 kohm
     - -10.1 C at -40 C and +9.8 C at 125 C at tt; ff_hot stalled
   * - 2
     - Weak-inversion shunt rail, R1/R2 80/30 kohm, sharpener at l = 1
     - error_max_c 3.06 C (tt), 2.78 C (ss_cold), 3.24 C (ff_hot);
       supply_shift_c 1.26 C (tt), 1.30 C (ss_cold), 1.59 C (ff_hot),
       from the sensor bench of the whole sign-off run

The error after trim now meets its 4.0 C limit at the three corners, but
not the 2.0 C stretch, and the supply shift misses 1.5 C at ff_hot.
