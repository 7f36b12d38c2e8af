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

The conversion was then profiled again over its first 0.9 us (decks cut
from the converter bench at tt, device bypass and ``xtrtol=7``, run with
six to eight other simulations on the machine, 2026-12-20). Time points
crowd at the clock edges: 64 % of the 2789 accepted points of the first
cut lie within 2.5 ns after a clock edge, about 30 points an edge, and the
rest sit near the 1 ns maximum step between the rings' own edges. The
table lists the decks. Iterations count every Newton iteration of the
transient, rejected points included.

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted / rejected points
     - Iterations
     - Time (s)
   * - first-cut DCO, DCO counters as errcnt
     - 2789 / 490
     - 22220
     - 447
   * - first-cut DCO, DCO counters as dcocnt
     - 3426 / 748
     - 58389
     - 1059
   * - as above, FF2 made static with keepers
     - 3463 / 789
     - 61053
     - 1300
   * - as above, Gear integration
     - 4828 / 1468
     - 96042
     - 1776
   * - dcocnt, largest step 3 ns
     - 3488 / 867
     - 67683
     - 1044
   * - steered DCO, DCO counters as errcnt
     - 2685 / 409
     - 15408
     - 400
   * - steered DCO, errcnt, no device bypass
     - 2643 / 384
     - 14061
     - 406
   * - steered DCO, DCO counters as dcocnt
     - 2853 / 466
     - 29318
     - 612
   * - steered DCO, dcocnt with errcnt's phase buffer
     - 2762 / 439
     - 23805
     - 503

The DCO's counter without its error path (``dcocnt``), which the
specification lists as a block of its own, doubles the Newton iterations
of the whole core, and the extra time points fall in the half cycle in
which FF1's master is open. Its phase buffer recovers about a fifth of
that. The cause was not found: a static FF2, Gear integration and a larger
maximum step did not help, and device bypass no longer pays on the steered
DCO. With ``dcocnt`` in the core, the whole sign-off run's conversion at
ss_cold took 72.6 minutes, and those at tt and ff_hot had not finished
after 95 minutes, close to the bench's 100-minute time-out (section 1.14).
The DCO's counters are therefore error counters again, with their error
outputs unused. The cause was later traced to the KLU solver, and
``dcocnt`` stays out of the core (section 1.16).

Device bypass was later found to give wrong answers on the counters: it
left FF1's slave latch following its phase while the clock was low, and
the DCO's counters lost about 1 % of their counts (section 1.17). The
converter now runs without it. A 0.7 us deck of the conversion at tt
without bypass took 9152 Newton iterations and 1951 accepted points
against 10057 and 1978 with it (2026-12-21, six other simulations on the
machine), so bypass bought no time on this core either.

1.4 Readings that depend on the measurement window
---------------------------------------------------

The sensor bench first measured the rings over 1.6 to 2.6 us after aen.
At ss_cold and 125 C that window held fewer than three rising edges of the
slowest ring, so the bench stopped. With the window widened to 1.6 to
3.1 us, the 27 C readings at tt moved by up to 1.1e-3 (0.024591 to 0.024869
at 1.8 V, 0.024620 to 0.025706 at 1.62 V), which is about 1 C at the
present K/f. The error after trim at tt read 4.32 C with the short window
and 3.06 C with the long one. Both readings were taken on the buffered
phase, whose 0.2 ns edges fall between 1 ns time steps. On the rings'
internal nodes, readings over 1.3 to 2.6 us and over 1.6 to 3.1 us agree
within 5e-5 (about 0.07 C) in every run of the sensor bench at the three
corners (``signoff sim signoff/piatem.toml sensor --corner C``, schematic),
so the drift was that artefact and not the rail. The bench now measures
over 1.3 to 2.6 us on the ring nodes, and gives 2.93 C at tt against
3.00 C with the long window.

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
ff_hot. That scatter was the buffered phase's measurement artefact: on the
rings' internal nodes the periods scatter by about 0.001 % rms (sensor
bench at tt, 27 C, counters' input gates as load). The wake deck is
retired, and the converter now judges the wake on its own run: VBE within
0.5 C of its mean over the window, and the reading over windows of eight
clock cycles within 0.5 C of its value over the window, with the run's own
reading over VBE - VDIV scaling the band. The DCO has started once every
period stays within 1 % of its period in the calibration's idle window.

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
counted as met with margin. The 0.2 % period scatter named in the first
point was the buffered phase's measurement artefact (section 1.5), and
the converter's ideal is now taken on the rings' internal nodes. The two
kinds of DCO unit were replaced by one (section 1.11), and c is measured
in every conversion.

1.10 Ring pair against its design point
---------------------------------------

On the rings' internal nodes the first circuit's ring pair misses the
error after trim at ss_cold. The sensor bench gives -2.997, -5.894 and
-1.355 C at -40 C and +1.104, +0.189 and +1.972 C at 125 C at tt, ss_cold
and ff_hot (``signoff sim signoff/piatem.toml sensor --corner C``,
schematic, 1.6 to 3.1 us), and the supply shift is 0.086, 0.074 and
0.001 C, far inside its limit. ``make char-vcro`` separates the causes
(section 2.1): the ring's own curvature of f(vin) is small (-0.21 to +0.19
per volt), but K/f falls with temperature by 10 %, 17 % and 7 % from -40 to
125 C at tt, ss_cold and ff_hot, because at a fixed steering voltage the
cell's gain falls roughly as 1/T. That drift adds to the VBE bow at -40 C
(about -6.3, -9.3 and -4.7 C against a bow of +3.4 C). Three re-sizings
were tried on the sensor bench and reverted:

* vrail's output mirror from 1:13 to 1:9. The rings' load then sets VR,
  which fell 0.11 V at ss_cold and took the overdrive with it: 4.76, 10.16
  and 2.93 C at tt, ss_cold and ff_hot.
* Ring and pre-charge pfets narrowed from 0.84 to 0.42 um with vrail at
  1:11. K/f rose to 0.64 per volt, but the reading's quadratic term rose to
  1.30 of its linear term per volt, 15.4 C at ss_cold.
* Those pfets widened to 1.68 um with vrail at 1:11. The extra current
  lowered ring A's steering node, which at ss_cold and 125 C fell below
  1.6 MHz and left too few edges in the window (about -5.6 C at -40 C from
  the four other temperatures).

More overdrive lowers the curvature, but K/f of 0.8 per volt at that
overdrive needs an input weight of about 0.4, and so a VR near 1.6 V at
ss, 1.62 V and -40 C, beyond the rail's headroom within the rings' input
current of about 3 uA. The ring pair needs a change of structure, and the
row error_after_trim stands in ``signoff/pending`` with its best figure.

1.11 DCO with steered units
---------------------------

The DCO was rebuilt around thirty identical unit currents, one for each
error bit, and eight more for cal. Each unit's source never stops: its
current is steered to the ring's steering node vs or to a dump diode, and
ring B's units are the same cell with the two outputs swapped, so both
rings switch the same devices. The bias is an lvt nfet whose gate is
VREF, over a res_high_po, so the VREF pin carries no DC current and no
second rail is needed. Failures met on the way, each from block decks of
the DCO that are not kept in the project (schematic):

* An lvt ring of w = 4 um and l = 0.5 um ran at about 2.5 MHz at ff_hot
  with vs at 0.32 V, from its leakage. The ring uses standard-Vt devices of
  w = 2.5 and 5 um at l = 0.15 um.
* The level shifter drew 13.2 uA at 6.6 MHz at tt with its sharpener at
  l = 1 um and 225 uA at ff_hot with its pull-ups at l = 1 um, from
  crowbar current at the low vs. The sharpener is at l = 0.5 um and the
  pull-ups at l = 4 um (7.4 uA at tt, 35 uA at ff_hot).
* A drain switch alone dumped its source node's charge into vs at each
  turn-on, which adds to an ea pulse and takes from an eb pulse. The
  steered pair keeps the source node still.
* Ring B's switch driven straight from eb turned at about 0.25 V on vs,
  so slow eb edges stretched its pulses (pulsed ea/eb ratio 0.966 at tt).
  Both switch gates now come from the unit's own two inverters (0.975).
* After aen the ring sat at its DC point for up to 1.4 us at ss_cold,
  because every stage rises together from the clamped state. An nfet
  capacitor from aen onto n0 kicks it, and it now starts 0.34 to 0.55 us
  after aen.
* The dcogain bench's fixed 15.6 ns pulses held a near-constant phase to a
  ring idling near a quarter of the clock and gave pulsed ratios of 0.966
  at tt and 0.934 at ss_cold. The bench now drives seeded pulses of random
  width that end on the clock edge, and takes the duty over the ring's own
  periods.

``make char-dco`` gives an ea and an eb unit gain within 1 % (static) and
2.4 % (pulsed) at every corner (section 2.4). Steering keeps every unit
drawing current, so the DCO takes 37.6 uW at tt against its 40 uW budget.

1.12 Calibration window against the DCO's gain
-----------------------------------------------

The steered DCO has a nearly linear f(I), so with fifteen units on at
idle one unit moves it by only 0.45, 0.28 and 0.61 count a cycle at tt,
ss_cold and ff_hot. Six cal units gave 39.6 counts of difference over 24
cycles at ss_cold, under the 40 that keep c within 5 %, and 24-cycle
windows would have stretched the wait beyond 64 cycles. The DCO now
switches eight cal units, and the logic counts it idle over 20 intervals
from cycle 20 after aen and loaded over 20 more after one settling
interval, and releases the rings at cycle 61. The char-dco gain at
ss_cold promised 44 counts of difference, but the whole conversion at
ss_cold measured 0.245 count a unit and cycle in its own windows, 39.2
counts, just under 40 (sign-off run at commit 723aa09, schematic). The DCO
now has a ninth cal unit, and the conversion at ss_cold measured 0.241
count a unit and cycle and 43.4 counts of difference (section 1.18). A DCO gain under an eighth of a count a unit and
cycle, which would put c above 8, gives code 4095.

1.13 Drawn ring pair
--------------------

The ring pair is drawn by ``layout/vcro_pair.tcl`` from the kit's device
generators in Magic. Failures met on the way:

* Magic loaded the previous run's cells and painted over them, which
  doubled contacts. The script deletes its old output first.
* A via1 painted on an mcon broke the mcon up, which gave spacing errors
  and could lose a short gate's only contact. Each via sits beside its
  contact on a short metal1 bridge.
* A body stripe at a tap's centre collided with a short device's gate
  stripe (met2.2). The body is taken from the low end of the left tap.
* via2 pads wider than 0.3 um metal3 tracks made notches (met3.2). Metal3
  tracks are 0.42 um and metal2 stripes 0.38 um.
* A cell placed by its bounding box instead of its origin left top-level
  wires off its tracks. The script records each cell's bounding box.
* LVS refuses the schematic's estimated wire capacitors, so ``make
  layout`` writes copies of the drawn cells without them, which
  ``signoff/vcro_pair.toml`` reads.
* Ring-node tracks that ran the full slice height carried 91 fF (127 fF on
  the three longest) and slowed the rings. The ring-node devices now sit
  next to the routing channel and the tracks end at their vias: 35 to
  38 fF, and 64 to 67 fF on the three nodes routed across the array
  (capacitance-only extraction through signoff).

* The three wrap-around ring nodes crossed the whole array at 64 to
  67 fF. The stages are now placed in folded order (0, 14, 1, 13, ...), so
  no ring node crosses the array. A search over placement orders found no
  order with a shorter total span, so the mean ring-node load hardly
  changed (42.3 to 33.7 fF with the changes below).
* A single well under the steering-node pfets put every track above it
  on vs (595 fF on vsa). Each pfet keeps the generator's own well.
* Filling the empty track slots beside the ring tracks, with supplies or
  other nets, raised the ring nodes from 39.7 to 49.2 fF through coupling
  across the narrow metal3 gaps. Those slots stay empty, and the ring
  tracks share slots with the buffer's nets lower in the slice.
* vdd and aenb running through the ring-node region held the columns at
  12.4 um. They now leave each slice at its far end into the other ring's
  channel, and the columns are 8.6 um wide.
* Magic refused a second generator cell placed on top of an identical
  one. The second device of a pair is placed at its final position
  directly.
* Gate contacts along the whole 4 um gates added 0.2 fF to each ring
  node. They are cut to 1 um.

The compact drawing still runs at 2.52 MHz at tt against the schematic's
4.01 MHz (section 2.6). A ring node carries 28 to 39 fF of drawn load
against the schematic's 2 fF estimate: about 8 fF of channel run, 10 fF
inside its own slice, 5 fF of the 4 um gates' poly heads and about 10 fF
of coupling to neighbouring columns and ring nodes. With rings A and B
interleaved, a tap three stages away spans at least six columns, so this
style of drawing cannot bring a ring node under about 25 fF. The models
configuration therefore still simulates the schematic, and the ring
pair's next design must take the drawn loads in before its layout key is
set.

The drawn pair also fails the error after trim at every corner. Its
extracted netlist, simulated with the front end and vrail, each ring phase
loaded by an error counter's input and each corner trimmed from its own
27 and 85 C readings, gave a largest error of 11.4 C at tt, 12.8 C at
ss_cold and 10.0 C at ff_hot against 4.0 C; the same deck with the
schematic pair gave 2.88 C at tt, beside the sensor bench's 2.93 C in the
whole run at commit 0f344ff (one run of that deck at each corner outside
CI, 2026-12-22, on the circuits of commit be61d01; the deck is not in the
repository). The rings ran at 2.57
and 2.50 MHz at tt against 4.08 and 3.98 MHz on the schematic. The cause
is the drawn load above: about 35 fF on each ring node against 2 fF and a
few hundred fF on each steering node against 30 fF slow the rings and bend
their reading with temperature. The fix is the same redesign with the
drawn loads, which has not been made, so the tt and ff_hot figures of the
row hold for the schematic pair only.

1.14 Run time of the sign-off run
---------------------------------

The whole sign-off run of 2026-12-20 at commit 723aa09 (``.ci/run`` in a
fresh clone, with ``dcocnt`` in the core, and three more simulations of
other work on the machine for its first 50 minutes) started its five
conversions first, beside the three sensor corners, whose bench then ran
three conditions at a time, and the drawn pair's configuration. The
conversion at ss_cold took 72.6 minutes; those at tt and ff_hot, and the
two at 27 C for the model-agreement row, had not finished after 95
minutes, and the run was stopped. The sensor bench now runs one condition
at a time in CI, and the DCO's counters are error counters again (above).
The whole run at commit b79dfe8, with those changes and nothing else on
the machine, had not finished any of its five conversions after 52
minutes, when these notes were written; its elapsed time is printed last
by ``.ci/run``. The budget of 25 minutes a conversion and 60 minutes a run
is not reached. The CI run of commit 182cd23 took 76 minutes in all and
failed on one row, the wake time at ff_hot (section 1.15).

1.15 Wake time at ff_hot from one node's crossings
--------------------------------------------------

The sign-off run at commit 182cd23 gave a valid time of 4.5 us at ff_hot
against 2.0 us. A rerun of that conversion outside CI (converter bench at
ff_hot, schematic, 2026-12-21, 57.0 minutes) gave the same 4.50 us, and its
eight-cycle reading windows strayed by up to 2.7 times the band (3.0e-4 at
ff_hot) as late as 3.5 us. The phase at a window's edge was interpolated
linearly between rising crossings of one ring node, about 300 ns apart at
ff_hot, while the counters' clock edges modulate each ring within its
period. With the rising and falling crossings of three nodes a third of
the ring apart (six phase estimates a ring, averaged), the same waveforms
keep every window after 1.25 us within 0.4 of the band, and the valid time
is 1.00 us. The converter bench now saves those nodes and measures the
wake that way; ``reading_of_clock_modulated_ring`` in the wake tests holds
a ring modulated at the clock to a window error of 2.8e-4 with six sets,
against 5.2e-3 with one.
1.16 Counter simulation cost
----------------------------

The counters were profiled again to find what sets the time points and
Newton iterations at each clock edge. Short decks (300 ns at tt) drive
clkgen and 45 error counters from the bench's clock source, its driver
and phases made by sine sources through two inverters. A second set of
decks cuts the converter bench at tt after 0.7 or 0.9 us (``.options
xtrtol=7 bypass=1``, KLU). Both are schematic and were run one thread
each beside other simulations, so their times are only indicative. The
short decks are listed below.

.. list-table::
   :header-rows: 1

   * - Short deck, 300 ns
     - Accepted / rejected points
     - Iterations
     - Time (s)
   * - clock source and bench driver alone
     - 603 / 27
     - 1807
     - 0.03
   * - with clkgen and the counters' clock load
     - 751 / 86
     - 2756
     - 0.25
   * - with toggling phases, no counters
     - 772 / 89
     - 3779
     - 1.9
   * - 45 counters, phases static
     - 787 / 83
     - 3108
     - 45
   * - 45 counters, phases toggling
     - 1029 / 344
     - 7569
     - 101

The time points at a clock edge come from the clock path, not from the
counters. The source's breakpoints and the bench driver alone give about
16 points an edge, clkgen about 8 more, and 45 clocked counters with
static phases add under 5 %. Halving clkgen's drivers, removing its cross-coupled pair or loading
``clk_in`` with 30 fF moved its points by under 2 %. The counters add
points only at phase edges, about 1.8 accepted and 1.8 rejected points
each. In a deck with five counters, removing the error path took away
31 of their 38 extra rejected points, and removing only the error output
NOR took away the same, while a slower NOR (channel length 0.5 um) took
away 16, and a static XNOR or a pass XNOR gated by the phase 5 and 9. The
rejections are truncation-error rejections, because a larger ``itl4``
left them unchanged. Device bypass saves nothing on these decks (45 s
against 46 s with the phases static), so every device is evaluated at
every iteration and the cost of a deck goes with devices times
iterations.

The profile decks of the converter bench are listed below. The first
rows are 0.9 us long, the others 0.7 us. "Present" is the core of the
whole run at commit b79dfe8, whose DCO counters are error counters.

.. list-table::
   :header-rows: 1

   * - Profile deck
     - Accepted / rejected points
     - Iterations
     - Time (s)
   * - present, 0.9 us
     - 2682 / 413
     - 15180
     - 251
   * - error XNOR passing q1 and q1b, gated by the phase, 0.9 us
     - 2692 / 424
     - 17558
     - 326
   * - DCO counters as ``dcocnt``, 0.9 us
     - 2853 / 467
     - 30178
     - 437
   * - present
     - 1978 / 264
     - 10057
     - 204
   * - present, 1.8 pF MIM decoupling on the counters' and clock rails
     - 1980 / 274
     - 10409
     - 223
   * - present, sparse solver in place of KLU
     - 1971 / 256
     - 10000
     - 566
   * - ``dcocnt``
     - 2015 / 271
     - 14781
     - 246
   * - ``dcocnt``, sparse solver in place of KLU
     - 1973 / 264
     - 9968
     - 634
   * - ``dcocnt`` with a phase inverter as load
     - 1982 / 258
     - 12726
     - 220
   * - ``dcocnt`` with 1 fF on q1 and q1b
     - 2025 / 281
     - 15098
     - 248
   * - ``dcocnt`` with 1.5 fF on the phase
     - 2017 / 280
     - 15213
     - 246
   * - ``dcocnt`` with FF1 fed from a buffered phase
     - 2056 / 287
     - 19094
     - 332
   * - ``dcocnt`` with the clocked devices at the rails
     - 2309 / 391
     - 27185
     - 428
   * - ``dcocnt`` with a transmission-gate FF2
     - 2255 / 390
     - 34277
     - 485
   * - ``dcocnt`` with a static XNOR
     - 2721 / 557
     - 55965
     - 755
   * - DCO counters as error counters without the error NOR
     - 1972 / 259
     - 10757
     - 230

The extra iterations of ``dcocnt`` come from the KLU solver, not from the
circuit. With the default sparse solver the same deck takes 9968
iterations against 10000 for the present core, but each iteration costs
about 2.6 times as long as under KLU. Under KLU the iteration count moves by factors
of up to 5.5 between counters of the same function, in either direction
and with no physical trend (extra load on the phase or on q1 changes
nothing, while moving the clocked devices to the rails costs 2.7 times
the iterations). The present error counter is among the cheapest
configurations found, and no counter variant made a 0.9 us deck clearly
faster, so the whole conversion was not rerun. ``dcocnt`` is kept as a
block with its own function bench (``make char-counter``) and stays out
of the core, where every variant tried costs more than the error counter
with its error output unused. Those decks ran with device bypass, which
was later dropped (section 1.17); without it the plain ``dcocnt`` deck
took 23034 iterations against 9152 for the present core (0.7 us, 2026-12-21).
The 25-minute conversion is not reached.
The counters' share of it is set by the device count (49 a counter), the
points that the clock path makes at each edge, and the solver's response
to the counters' topology.

1.17 Code error at tt with the steered DCO
------------------------------------------

The whole sign-off run at commit b79dfe8 gave code 1898 against an ideal
of 1892.73 at tt, 5.28 LSB against 2 LSB. The same conversion, rerun
outside CI with a copy of the datapath that writes its counts and sums
every cycle (converter bench at tt, schematic, 2026-12-21), gave the same
code. The rings' weighted sum was 390 against 392.3 for the ideal, but the
DCO's first-difference sum was -5 where about +1 would have cancelled the
rings' quantization, and c = 2.39 carried the difference into the code.
Two causes were found.

* Over the 128-cycle window the DCO's counters returned 944 counts
  against 957 steps of the DCO's own ring phase. A deck of the
  conversion's first 2.7 us with the nodes of three DCO counters saved
  showed FF1's slave latch following its phase input while the clock was
  low (four times in 30 cycles), so FF2 took the new level before the
  clock edge and the count never appeared. The same deck without device
  bypass showed no such event. How the simulator's bypass produced it was
  not traced (the same flip was later found without bypass, less often,
  and traced to the time step, section 1.18); with bypass the counters' floating stack nodes and FF2's
  dynamic node also rose up to 1 V above the rail (2.82 V against 1.22 V
  without). The ring counters' counts agreed with their phases to within
  one count on that run. The converter now runs without bypass (section
  1.3).
* The DCO's first difference began in the interval in which the
  calibration units turn off. That interval counted 9 where the DCO idles
  at 7.5 a cycle, and the excess entered D at c times its size. The
  datapath now discards two more intervals after cal falls before the
  DCO's first difference (window from cycle 66, CODE at 215.5 cycles).
  The logic testbench case ``DCO slow to leave cal``, with the DCO three
  counts fast for two intervals after cal falls, keeps the code of the
  case without that excess; with the previous schedule it moved by 2 and
  5 codes at c = 1 and 2.

With both changes (converter bench outside CI at commit 5a964ca,
schematic, 2026-12-21) the conversion at ss_cold gave code 1584 against
1584.85 (0.85 LSB) in 67.5 minutes, and the one at tt gave 1886 against
1892.20 (6.20 LSB) in 73.3 minutes, with c = 2.44. The error at tt
remained, now in the other direction. Its cause was the simulation's
time step at the counters (section 1.18). A single conversion's DCO quantization enters the
code at c times its second difference over the window, about 0.7 LSB rms
at tt, which does not account for it.

1.18 Counts lost to the time step
---------------------------------

A 3.3 us deck of the conversion at tt with the nodes of two DCO counters
saved (converter bench cut at 3.3 us, schematic, 2026-12-21) showed how a
count is lost. In one time step of 1 ns, while the clock was low and the
phase had risen only to 0.7 V, FF1's closed slave latch flipped: q1b fell
from 1.80 to 0.09 V although the master's output had not moved. The count
of the previous cycle then vanished from y and the new toggle was never
seen. The same phases and clock replayed as sources into fifteen error
counters, whose breakpoints force fine steps, counted every toggle. The
flip is taken to be the trapezoidal rule's: a step of 1 ns is many times
the latch's own time constant (about 60 ps, estimated from its node
capacitance and keeper gm), where the rule no longer damps a disturbance
of the latch, and an edge of 0.2 ns taken in one step can let Newton
settle in the latch's other state. The table below supports this.

A short deck reproduces it: the DCO idling at tt with its fifteen error
counters, clkgen and the bench's clock (schematic, 2 us, ngspice on one
thread, counts compared with the phase levels at the clock edges over
50 cycles and 374 toggles). A count made up one cycle later, for an edge
within 0.4 ns of the clock, is not a loss.

.. list-table::
   :header-rows: 1

   * - Deck
     - Counts lost
     - Time points
     - Iterations
   * - converter's settings (largest step 1 ns, trtol 7)
     - 6 (11 in 82 cycles of a 3 us run)
     - 6847
     - 36548
   * - largest step 0.5 ns
     - 1
     - 8240
     - 40038
   * - largest step 0.25 ns
     - 0
     - 11180
     - 49045
   * - trtol 1
     - 0 (one count a cycle early)
     - 19359
     - 85874
   * - Gear integration
     - 2
     - 11165
     - 57691
   * - error counter with q1 buffered for both XNORs
     - 3
     - 6798
     - 35893
   * - trapezoidal rule damped, xmu 0.4
     - 0
     - 7115
     - 37656

In this short deck the counters count every toggle once the edges are
resolved (0.25 ns) or the trapezoidal rule is damped (``xmu=0.4``, which
mixes in backward Euler), and the latter costs 3 % more iterations. Whole
conversions later showed that damping leaves some flips, which move a
count a cycle early (section 1.31). Damping slows a ring
oscillator slightly: the DCO ran at 8.021 MHz against 8.036 MHz with the
0.25 ns step. Both rings and the ideal code come from the same run, so
this shift is common to the code and its reference. A buffer between the
latch and the XNORs took away only part of the losses, and the counter is
unchanged.

The converter now damps the trapezoidal rule with ``xmu=0.4``. The same
conversions with nine cal units (``signoff sim signoff/piatem.toml
converter --corner C`` outside CI at commit f31ad52, schematic,
2026-12-21, three corners at once with three more simulations on the
machine) gave the codes below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code / ideal
     - Error (LSB)
     - Without damping
     - Run time (min)
   * - tt
     - 1893 / 1892.12
     - 0.88
     - 6.20
     - 65.2
   * - ss_cold
     - 1584 / 1584.79
     - 0.79
     - 0.85
     - 56.5
   * - ss_cold at 27 C
     - 1889 / 1890.71
     - 1.71
     - 3.76
     - 59.8
   * - ff_hot
     - 2296 / 2295.01
     - 0.99
     - 0.00
     - 74.0

The code error at tt is now within the 2 LSB of the typical row, and the
conversions took no longer than before. The code at ff_hot moved from
0.00 to 0.99 LSB, within the scatter of a single conversion (section 1.9).

1.19 Logic bench around the model
---------------------------------

The real-number model (``model/``) runs the logic as built, and the logic
bench (``benches/logic.tcl``) checks it. Failures met while building them:

* With RST_N low from time zero, Icarus never saw a falling edge of
  rst_n, so CODE and DONE stayed unknown. The benches start with RST_N high
  and then assert it.
* The datapath's registers were forced unknown when den fell and released
  at once, and the datapath's own reset cleared them in the same time step.
  The model now holds them unknown while den is low and releases them when
  den rises, so that the clocked resets clear them as they would on
  silicon.
* The bound on the code error was first computed from the run's own c, so
  a doubled c passed every accuracy case. A c that the calibration counts
  cannot produce for the model's gain now fails the case.
* In Icarus 13, ``$isunknown`` on a bit-select inside a loop returned stale
  results. Each bit is compared with 0 and 1 instead.

On the model, the error pulses of one node within a cycle sum to its
residue at the start of that cycle, plus a constant and a small first
difference. Pairing YA1 - YB1 with the next cycle's (1 - z^-1)Y2 would
therefore cancel the rings' residue fully, where the logic's same-cycle
pairing leaves it shaped by (1 - z^-1)^2. In a copy of the logic with the
other pairing, 240 model conversions gave 0.604 LSB rms and 1.60 LSB peak
against 0.654 and 2.00 LSB with the logic as built. The logic was not
changed, because no transistor conversion has yet been run with the other
pairing.

1.20 Power-down with the logic in the kit's cells
-------------------------------------------------

The power-down bench synthesises the always-on island and the datapath into
the kit's sky130_fd_sc_hd cells with the stock flow's latch map and
simulates the island in full, CLK running. Failures met:

* The whole datapath in transistors (3441 cells) held 10.5 GB in ngspice
  after four minutes and was stopped. The datapath
  is now its cells' leakage: one copy of each cell type, every device
  multiplied by the type's count, inputs at ground as they are on a
  collapsed rail, behind its header. An ``m`` on the kit cell's own
  instance line left the current of a test inverter unchanged, so the
  multiplier is put on every device line of the copy.
* Every CLK edge is a breakpoint of the whole deck, so the switched-off
  core, which took 59 time points for 0.3 us with the clock held, took
  about 30 points an edge at 14 Newton iterations a point (202 points and
  62 s for 0.1 us at ff_hot), and the core with the island had not reached
  1 us after 20 minutes. The core and the logic now run as two decks in
  one bench. The core deck drives aen, cal and clk_in low and the holds
  high, and the logic deck, CLK running, checks that the island holds
  them there. Their supply currents add. The bench takes 1.5 minutes at
  ff_hot.
* The island drew 1.06 uA at ff_hot with CLK running, against 77 nA with
  the clock stopped (``signoff sim signoff/piatem.toml powerdown --corner
  ff_hot``, and the island alone with the clock held), and the whole IP
  1.115 uA. Both clock-gate latches saw CLK at every cycle (0.32 uA each,
  measured cell by cell), and synthesis merged the latches' reset into
  their gates through a NAND that toggled too (0.15 uA and its load). The
  core's gate latch now takes the island's gated clock, which stays low
  while the island sleeps (0.708 uA in all), and reset enters the island's
  own latch through its data instead of its gate (0.445 uA in all, the
  island 0.391 uA). This meets the 0.5 uA stretch goal and the budget of
  0.6 uA for the island and the datapath's header. The logic bench, its
  reset test and the logic's known-answer testbench pass on the changed
  logic.

1.21 Model parameters from block runs
-------------------------------------

``make model-params`` simulates the front end, the ring pair and the DCO at
a corner and returns the real-number model's parameters, with each
oscillator's period jitter estimated from .noise. Failures met:

* Ring B's frequency follows ring A's input through the shared rail, by
  0.21 MHz per volt at tt (about 11 % of K). A slope taken with both inputs
  stepped together, as ``make char-vcro`` does, is ring A's own slope plus
  that coupling. Each ring is now stepped with the other on its real input.
* Ring B driven from an ideal Thevenin source of the divider unloaded the
  divider, so VREF moved by 0.8 mV through its 500 ohm source and f0 of
  ring B read 2.7e-4 low, about 0.4 C on the model's reading. Ring B now
  stays on the divider through a series step source.
* One .noise deck with the pair and the DCO solved the operating point
  again for each of its nine analyses, 44 s each with the DCO. The pair and
  the DCO now have decks of their own (19 s together).
* Under the configuration's KLU option ngspice 45 aborts .noise ("operation
  not supported"). The .noise decks add ``.options sparse``.
* At ss_cold and -40 C a fit evaluated at VBE, 110 mV outside its steps,
  failed its span check. VBE and VDIV are read at ring B's middle step,
  which is the sensor's own condition.
* Windows of 0.6 us were marginal at 3.3 MHz, because every edge needs a
  whole period on both sides. The rings take 0.7 us and the DCO 0.5 us.

1.22 OpenROAD flow of the logic
-------------------------------

``benches/flow.tcl`` takes the logic through the stock flow for sky130hd,
times the routed layout with its extracted parasitics at ss_n40C_1v60,
ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, one library a session,
and takes the logic's power at tt_025C_1v80 from a gate-level conversion
of the routed netlist. Failures met:

* Keeping piatem_ctrl as a module of its own failed with "No such module",
  because the SystemVerilog reader names a module after its instance. The
  flow names it ``piatem_ctrl$piatem_logic.ctrl``.
* The flow read the SDC's ``-period $period`` literally, so synthesis got no
  clock period. The period is given to synthesis directly; the mapping
  did not change.
* OpenSTA refuses ``$dumpoff`` and ``$dumpon`` in a VCD. The dump starts at
  EN and ends with the run.
* A VCD of the RTL annotated only the 68 port pins and gave a meaningless
  1.9 mW. The power is now taken from a simulation of the routed netlist
  in the kit's cell models, which annotates every pin but the antenna
  diodes' (no activity of their own), and the bench refuses any other
  pin without activity.
* Pin access took about 5.5 minutes in global routing and again in
  detailed routing. Skipping it cut a run to 17.5 minutes but broke the
  antenna repair after routing, so it stays. The flow took 19 to 30
  minutes on one thread, against the 20 minutes aimed at.
* ss_n40C_1v60 is about 10 % slower than ss_100C_1v60 at 1.60 V. Repairing
  against ss_100C_1v60 left -3.16 ns at -40 C, so the flow repairs against
  the cold library and times both.
* The divider's load took, in one cycle, the rounding of c, a multiply of
  the DCO's sum by c, the negation, the multiply by 48 and a 38-bit range
  compare: -0.10 ns at ss_n40C_1v60 after repair. c is written long before
  the window ends, and the divider now loads two cycles after the last
  sums are taken, so paths from c and the sums into the divider carry a
  two-cycle exception that the schedule makes true. CODE and DONE come one
  cycle later (216.5 cycles after EN).
* Yosys's Booth multiplier and a core utilisation of 25 % made timing or
  run time worse and were not kept.
* Each timing session warns 38 times that the SPEF's names of the clock
  tree's three root buffers and their nets (escaped brackets of
  ``din_lower[0]``) are not found, so those nets are timed without their
  extracted loads. Section 1.27 gives the fix.

With the divider's later load the flow closes with 3.667 ns of setup slack
at ss_n40C_1v60 (3.856 ns at ss_100C_1v60, 5.010 ns at ff_n40C_1v95), 0.173
ns of hold slack at ff_n40C_1v95 and no routing violation, with 3206 cells
in 33144 um2 at 46 % of the core, in 19.1 minutes (``signoff sim
signoff/piatem.toml flow``, 2026-12-21). The logic draws 1.32 mW at
conversion activity at tt (1.22 mW before the divider change: clock tree
0.445, registers 0.317 and gates 0.458 mW), against the 80 uW that the
architecture budgets for it. The
multiply by c evaluates at every cycle of the window, and the datapath's
213 registers are clocked at 32 MHz for the whole conversion. Computing
the product once after the window and gating the register groups' clocks
by phase were the next steps (section 1.25).

1.23 Noise bench
----------------

The noise bench takes each mismatch sample's parameters from its own block
runs, its trim slope from its own transistor readings of the ring pair at
27 and 85 C, and the rms of the code over model conversions with random
start phases and the .noise jitter on, in batches of 50 until one
standard error of the rms is within 10 %. The noise is an estimate from
.noise. Failures met:

* The first trim slope multiplied the model's code slope by the front
  end's VBE span from 27 to 85 C. It gave 4.69 LSB a degree at tt against
  4.09 from the sample's own readings (5.34 against 4.21 at ss_cold),
  because K/f falls from 0.47 per volt at 27 C to about 0.41 between the
  trim points. The slope now comes from the readings.
* An operating point of the front end with the ring pair attached fell
  back to ngspice's transient operating point and took 114 s. The bench
  runs no operating point now.

The row is unmet (section 2.10). The DCO's unit gains were first taken
from one ea unit and one eb unit and applied to all fifteen of each;
section 1.30 gives each unit its own.

1.24 Calibration ahead of the DCO's start
-----------------------------------------

The calibration's idle window opens 0.713 us after EN, while the
conversion at ss and 27 C saw the DCO start only at 0.728 us, and a DCO
whose idle frequency still drifts reads the drift as gain. On the model
with a linear drift of +8 % a microsecond up to the release, this
schedule (20 idle intervals from interval 20, then 20 loaded after one
settling interval) gives c gD of 0.905, 9.5 % low (``make logic-bench``,
2026-12-21). A symmetric schedule was built: ten idle intervals from
interval 30 (1.02 us after EN), cal for two settling and twenty loaded
intervals, two more discarded and ten idle again, with the rings
released at interval 74 and CODE and DONE 229.5 cycles after EN. On the
model it cancels the drift (c gD 0.9987) and a DCO within 1 % of its idle
frequency only 0.95 us after EN gives 1.012. Its transistor conversion
failed, as section 1.28 describes, so the logic keeps the schedule from
interval 20, with the late-start case in its bench (c gD 0.9855), and the
drift cases and the model's drift setting went out with the schedule
that they test. The item stands
in ``signoff/pending``.

1.25 Clock tree of the phase-gated logic
----------------------------------------

The datapath's register groups are now clocked only in their phase,
through the kit's clock-gate cell, the triangular window runs as two
running totals without multipliers, and the product by c, the negation,
the range compare and the divider see the sums only through AND gates
opened once after the window. About 80 registers are clocked in an
average cycle of a conversion against 213. With the flow's default clock
tree synthesis the logic still drew 666 uW, 436 uW of it in the clock
tree, because it balanced the gated registers against the ungated ones
with 34 clkbuf_16 delay buffers (75 clkbuf_16 in all). A derate of zero on
the delay buffers still left 35. The clock tree is now built from clkbuf_2
and clkbuf_4 cells without insertion-delay balancing, and hold is
repaired with data buffers: 321 uW at conversion activity, 95 uW of it in
the clock tree, with 3.688 ns of setup slack at ss_n40C_1v60, 0.127 ns of
hold slack at ff_n40C_1v95 and no routing violation in 16.1 minutes
(``signoff sim signoff/piatem.toml flow``, routed layout with extracted
parasitics, 2026-12-21, on the symmetric calibration schedule of section
1.24). On the schedule kept, the whole sign-off run at commit 0f344ff
gave 355 uW, 3.727 ns of setup slack and 0.138 ns of hold slack. That
meets the 400 uW budget, not the 300 uW aim.
The 12-bit CODE register of the always-on island is still clocked in
every cycle of a conversion.

The planted NCF sign fault's patch still named the old sum of the
datapath, so it no longer applied, and the whole sign-off run at commit
0f344ff reported the fault check as an error. The patch now flips the
sign where the DCO's windowed sum meets c, and the logic bench then
reports 10 failures. In the same run the pending rows of the two model
agreement rows, which were met, were refused as rows under which nothing
fails, and they were removed.

1.26 Tie cell in the power-down bench
-------------------------------------

The phase-gated datapath synthesizes to one tie cell whose LO output is
unused, and synthesis leaves that pin without a direction. The power-down
bench's leakage load stopped on it ("pin LO of sky130_fd_sc_hd__conb_1 has
no direction"). The load now leaves an unused tie-cell output on its own
node, and any other cell with a pin of no direction still fails. The
power-down current at ff_hot is 0.4449 uA after the change
(``signoff sim signoff/piatem.toml powerdown --corner ff_hot``, schematic
core, cells from the kit's netlists, 2026-12-21).

1.27 Clock nets without parasitics
----------------------------------

The clock tree's root net took its name from the bit ``din_lower[0]`` of
the d_cosim top, and its parasitics were lost between the SPEF writer and
the timing sessions (38 warnings a session, three nets timed without
their wire loads). The flow now builds its own top, ``piatem_flow``, with
a scalar ``clk`` port, and no timing session warns; every clock net is
annotated, and the 72 drivers without parasitics are outputs with
nothing connected (unused adder outputs, the clock tree's dummy loads
and the tie cell's LO).

1.28 Transistor conversion on the symmetric calibration
-------------------------------------------------------

The conversion at tt on the symmetric schedule of section 1.24
(``signoff sim signoff/piatem.toml converter --corner tt`` outside CI,
2026-12-21, schematic, the earlier default tolerances) gave code 1896
against an ideal of 1892.28 from the rings' own frequencies over the
window, 3.72 LSB against the 2 LSB of the typical row, where the same
deck on the schedule from interval 20 gives 1893 against 1892.12. The
model on that corner's block-run parameters gives a mean of 1892.00 with
0.92 LSB rms over 100 conversions, so the transistor code lies about four
standard deviations from it. The DCO itself does not explain it: fitted
on all fifteen of its nodes, it ran 7.9434 MHz idle, drifted by +0.17 %
between the idle halves, and differed by 0.09 % between the halves of the
conversion window, which moves the code by about 0.4 LSB. The rings'
counters' outputs were not saved, so lost counts (section 1.18) could not
be checked. The schedule is not kept, the logic keeps the schedule from
interval 20, and the cause is to be found with the counters' outputs
saved before the schedule is tried again.

1.29 Model agreement
--------------------

The converter bench now runs, at 27 C only, the model's block runs ahead
of its conversion and the model after it: the ring decks, a DCO deck that
steps one unit of each kind (without mismatch draws the units lie within
0.2 % of each other), the two .noise decks and the ring pair's readings at
27 and 85 C, one simulation at a time, then 100 model conversions with
random start phases. model_error_c is the transistor code's distance from
the model's mean, through the trim slope from those readings. Conversions
at other temperatures skip both, which keeps about eight minutes off the
longest runs. Failures met:

* The calibration's DCO gain was read from node 0's phase interpolated
  across the step of cal, which biases it because the DCO's period is four
  clock periods. The converter now fits a line to the merged crossings of
  all fifteen DCO nodes inside each window, and counts them as the
  counters do. In the whole sign-off run of 2026-12-21 this gives gD of
  0.434, 0.271 and 0.578 at tt, ss_cold and ff_hot, against 0.41, 0.24
  and 0.53 from node 0 before, and c gD from the windows' counts of
  1.001, 0.994 and 0.991.
* With half-length idle windows the DCO start's reference window held
  fewer than three crossings of node 0, and the first conversion on the
  symmetric schedule stopped on it after 79 minutes. The start is now
  judged against the period fitted over the idle window.
* The per-unit DCO deck of the noise bench (section 1.30) took 748 to 777 s
  under load, which would have added more than ten minutes to every
  conversion at 27 C; the converter steps one unit of each kind instead.

Outside CI the block runs and the model alone gave model means of
1892.00 at tt, 1890.78 at ss_cold and 27 C and 1894.24 at ff_hot and
27 C, against ideals from the same parameters of 1892.27, 1890.71 and
1894.20, with trim slopes of 4.08, 4.19 and 4.01 LSB a degree (2026-12-21,
schematic block runs, model). On a loaded machine the block runs took 5.1
and 8.6 minutes at ss_cold and ff_hot with two decks at a time and the
full DCO deck of that day, the parameter decks with one unit of each kind
3.0 minutes at tt one at a time, and the model 0.5 to 0.7 minutes.

1.30 Noise bench with each unit's own gain
------------------------------------------

Each of the thirty error units now has its own gain in the sample's
mismatch run, and the model weights each error bit by its own unit's
gain. Every simulation of a sample runs one at a time. The units were
first stepped alone from idle, each gain taken against the idle
frequency interpolated between an idle step at the start and one at the
end. Failures met:

* The unit steps made the DCO deck 19.95 us long, and it took 748 to 777 s
  on a machine at a load of 9 to 10 on 8 cores, against 87 s for the
  2.55 us four-step deck; the first noise run was stopped by the bench's
  15-minute limit, and a sample took 871 to 1098 s. In a whole sign-off
  run the fifteen samples would have kept three cores for over two
  hours, so the run was stopped after 27 minutes. Each unit's source
  conducts whether its bit steers it into the ring or the dump, so the
  deck now steps one unit of each kind (ea0 and eb0), reads every unit's
  source current in the idle step, and scales the stepped unit's gain by
  each unit's current. A sample took 389 s at tt (one at a time, 300 s of
  it the parameter decks).
* Step times written with four digits dropped the 0.2 ns edge (1.3502e-06
  became 1.35e-06), and ngspice warned of non-increasing PWL times. A
  resistor deck showed that ngspice takes them as vertical steps, so
  earlier figures stand. Times are now written with six digits.
* With one reversed unit of fifteen stepped alone the eb mean stayed
  positive (422.7 kHz), so the parameter check now names each unit
  ("g_eb0 is not positive"). With the gains scaled from the stepped eb0,
  the planted fault now makes every eb unit and their mean negative
  (``make check-params`` on the patched copy, 2026-12-21).

With every unit stepped (``signoff sim signoff/piatem.toml noise``
outside CI, 2026-12-21, model with parameters from schematic block runs)
one sample at tt gave 0.210 C and two at ss_cold 0.204 and 0.210 C; the
unit gains spread 3.6 to 5.0 % rms at tt and 4.6 to 8.3 % at ss_cold,
against 0.21 % without mismatch, and the means gave c gD of 0.977 to 1.051
for the error units against 1.000 to 1.001 for cal. With the gains scaled
by the source currents, seed 2 at tt gave 0.207 C, unit spreads of 6.55
and 4.09 % rms and c gD of 1.045 and 1.032 against 1.001 for cal (same
bench, 2026-12-21). The mismatch draws follow each deck's device order,
so the DCO unit-step deck (31 bench drivers ahead of the DCO) and the DCO
noise deck of one sample draw different DCOs; this stands in
``signoff/pending``.

1.31 Conversion run time
------------------------

A deck cut from the converter at 1.2 us (tt, the converter's settings,
one thread, KLU, 2026-12-21, eight or more other simulations on the
machine) took 4435 time points, 22651 Newton iterations and 592 s. The
levers tried on it are listed below.

.. list-table::
   :header-rows: 1

   * - Lever
     - Points
     - Iterations
     - Counts
   * - none
     - 4435
     - 22651
     - not saved
   * - reltol 2e-3
     - 3471
     - 18322
     - DCO counts lost in whole runs
   * - vntol 1e-4
     - 4350
     - 21028
     - 147 of 147
   * - reltol 2e-3 and vntol 1e-4
     - 3476
     - 17958
     - 147 of 147, 2 a cycle early
   * - FF2 of transmission-gate latches
     - 4461
     - 26168
     - 147 of 147, 4 a cycle early
   * - FF1's keepers as weak inverters
     - 4751
     - 40348
     - 15 of 147

At ff_hot the whole conversion with reltol 2e-3 gave the same code (2296),
an ideal of 2295.02 against 2295.01 and gD 0.28 % lower, in 56.9 against
75.2 minutes side by side. With it, however, the DCO's counters lost 6 of
1423 counts over the whole conversion at tt and 7 of 444 in a 3.3 us deck
at ss_cold, where the default tolerance lost none, so the converter keeps
the default tolerance. The count check (``scripts/counts.tcl`` on a
conversion's saved counter outputs) compares each counter's output with
its phase where the logic reads it. In the default conversion at ff_hot
it showed that damping with xmu 0.4 does not remove every flip of FF1's
closed slave latch: 2 ring A and 6 DCO counts came a cycle early, with no
net loss, and a 3.3 us deck at ss_cold showed 14 such DCO counts. A count
a cycle early moves the DCO's term by c at one weight step, well under an
LSB. No lever met the rule of the architecture (every corner within 0.2
LSB of the ideal, 0.5 % of gD, one count of the code and no count lost),
so the conversion is no cheaper.

The converter's crossing levels also stop one clock period before aen
falls now. In the ff_hot run with reltol 2e-3 a time point landed on the
kick of aen's edge at -0.17 V, which moved the DCO node's level from 0.26
to 0.18 V, dropped a start-up crossing and gave a DCO start of 0.088 us
where the waveform shows 0.449 us.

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

Those runs timed the rings on the buffered phase. ``make char-vcro`` on the
rings' internal nodes, at the three corners (``signoff sim
signoff/piatem.toml charvcro --corner C``, schematic, 7 to 10 minutes
each), gives the table below for ring A; ring B agrees within about 2 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - K/f at 27 C, A / B (1/V)
     - K/f at -40 / 27 / 85 / 125 C, A (1/V)
     - Spread over temperature, A / B
     - Spread over supply, A / B
     - Curvature of f(vin) (1/V)
     - Pair power at 27 C
   * - tt
     - 0.518 / 0.517
     - 0.557 / 0.518 / 0.503 / 0.503
     - 10.3 / 10.0 %
     - 0.57 / 0.29 %
     - -0.11 to +0.19
     - 31.9 uW
   * - ss_cold
     - 0.542 / 0.546
     - 0.604 / 0.542 / 0.517 / 0.511
     - 17.3 / 16.9 %
     - 0.39 / 0.73 %
     - -0.21 to -0.06
     - 27.2 uW
   * - ff_hot
     - 0.505 / 0.493
     - 0.530 / 0.505 / 0.496 / 0.501
     - 6.7 / 5.8 %
     - 0.01 / 0.40 %
     - -0.20 to +0.01
     - 43.3 uW

Ring A runs at 4.92 and 3.07 MHz at -40 and 125 C at tt, 4.39 and
2.83 MHz at ss_cold and 5.38 and 3.29 MHz at ff_hot, 2.6 to 5.0 counts a
cycle.

2.2 VBE and readings at typical
-------------------------------

The sensor bench at tt, in the whole sign-off run of the first circuit
(schematic), printed the following. The rings source about 2 uA into
each input, which lifts VBE some 8 to 13 mV above the kit's table and VDIV
to about 0.73 V. That run timed the rings on the buffered phase, so its
frequencies and errors are left out here. The error after trim on the
rings' internal nodes is given from the sensor bench at tt (``signoff sim
signoff/piatem.toml sensor --corner tt``, schematic, 1.6 to 3.1 us).

.. list-table::
   :header-rows: 1

   * - T (C)
     - VBE (V)
     - VDIV (V)
     - i(vin_a) / i(vin_b) (uA)
     - Error after trim (C)
   * - -40
     - 0.8589
     - 0.7405
     - -1.98 / -3.48
     - -3.00
   * - 0
     - 0.7986
     - 0.7345
     - -2.10 / -3.02
     - -0.55
   * - 27
     - 0.7565
     - 0.7302
     - -2.16 / -2.70
     - 0
   * - 85
     - 0.6632
     - 0.7204
     - -2.24 / -1.97
     - 0
   * - 125
     - 0.5969
     - 0.7133
     - -2.27 / -1.47
     - +1.10

The loaded VBE and its bow after a linear trim at 27 and 85 C are nearly
the same at every corner (sensor bench at each corner, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - VBE at -40 / 0 / 27 / 85 / 125 C (V)
     - Slope (mV/C)
     - Bow at -40 / 0 / 125 C (C)
   * - tt
     - 0.85886 / 0.79855 / 0.75652 / 0.66324 / 0.59690
     - -1.608
     - +3.37 / +0.87 / +1.25
   * - ss_cold
     - 0.85967 / 0.79925 / 0.75715 / 0.66362 / 0.59705
     - -1.613
     - +3.43 / +0.89 / +1.28
   * - ff_hot
     - 0.85731 / 0.79697 / 0.75494 / 0.66171 / 0.59552
     - -1.607
     - +3.31 / +0.85 / +1.18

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
       from the sensor bench of the whole sign-off run, on the buffered
       phase
   * - 3
     - Attempt 2 measured on the rings' internal nodes over 1.3 to 2.6 us
       (no change of the circuit)
     - error_max_c 2.93 C (tt), 6.00 C (ss_cold), 1.93 C (ff_hot);
       supply_shift_c 0.081 C (tt), 0.019 C (ss_cold), 0.020 C (ff_hot),
       from the sensor bench of the whole sign-off run of this landing
   * - 4
     - vrail mirror 1:9
     - 4.76 C (tt), 10.16 C (ss_cold), 2.93 C (ff_hot)
   * - 5
     - Ring and pre-charge pfets 0.42 um, vrail 1:11
     - 15.38 C (ss_cold)
   * - 6
     - Ring and pre-charge pfets 1.68 um, vrail 1:11
     - ss_cold failed: ring A below 1.6 MHz at 125 C

The supply shift is met with a wide margin at every corner. The error after
trim is met at tt and ff_hot and missed at ss_cold, where attempt 3, the
circuit of attempt 2, is the best figure (section 1.10).

2.4 DCO unit gains
------------------

``make char-dco`` drives the DCO's error bits through kit-device drivers,
loads its phases with the counters' input gates and times it on its ring
node n0. Gains are in counts a unit and cycle. The pulsed gains come from
seeded pulses of random width that end on the clock edge, over windows of
100 cycles, and the cal gain is per unit of the nine (``signoff sim
signoff/piatem.toml dcogain --corner C``, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle (MHz)
     - ea / eb static
     - ea / eb pulsed
     - Cal, per unit
     - Cal difference over 20 cycles
     - Start after aen (us)
     - Power (uW)
   * - tt
     - 8.049
     - 0.4497 / 0.4537
     - 0.4505 / 0.4558
     - 0.4376
     - 78.8
     - 0.530
     - 38.5
   * - ss_cold
     - 4.883
     - 0.2827 / 0.2763
     - 0.2782 / 0.2840
     - 0.2727
     - 49.1
     - 0.581
     - 18.3
   * - ff_hot
     - 7.087
     - 0.6093 / 0.6146
     - 0.6197 / 0.6085
     - 0.5872
     - 105.7
     - 0.357
     - 73.6

The ea and eb gains agree within 2.3 % static and 2.1 % pulsed. The
calibration's difference in the converter is smaller than in this bench,
because the core's counters load the DCO and its supply more: the
converter measured 0.245 count a unit and cycle at ss_cold, which gave
39.2 counts with eight cal units against the 40 that the datapath needs.
The DCO now has nine, for about 44 counts there. The earlier runs of this
bench, with eight cal units and pulsed windows of 32 cycles, gave 0.4502 /
0.4582 pulsed at tt and 0.2805 / 0.2876 at ss_cold. With 23 units on (15
and eight error units) the DCO runs at 11.80, 7.22 and 12.12 MHz (11.1, 6.8
and 11.4 counts a cycle), and with seven at 4.07, 2.44 and 1.74 MHz,
inside 1 to 12 counts a cycle. Its sources keep 1.04, 0.69 and 1.38 V of
headroom at 23 units. A DCO
alone in power-down at ff, 1.98 V and 125 C drew 0.47 nA (a block deck
that is not kept).

2.5 Mismatch at typical
-----------------------

``make mismatch`` runs the DCO's unit gains and the sensor bench at tt with
five fixed seeds, one sample at a time. The DCO samples (``signoff sim
signoff/piatem.toml dcogain --corner tt --samples 5``, schematic, fixed
15.6 ns pulses) gave the following.

.. list-table::
   :header-rows: 1

   * - Seed
     - Idle (MHz)
     - ea / eb static
     - ea / eb pulsed
     - Cal, per unit
   * - 1
     - 8.049
     - 0.4502 / 0.4296
     - 0.4509 / 0.4354
     - 0.4463
   * - 2
     - 8.137
     - 0.4598 / 0.4319
     - 0.4564 / 0.4469
     - 0.4421
   * - 3
     - 8.096
     - 0.4632 / 0.4296
     - 0.4622 / 0.4318
     - 0.4377
   * - 4
     - 7.810
     - 0.4264 / 0.4284
     - 0.4272 / 0.4354
     - 0.4179
   * - 5
     - 8.389
     - 0.4546 / 0.4781
     - 0.4469 / 0.4782
     - 0.4485

One ea unit against one eb unit scatters by 5.3 % (sigma of the static
ratio), which over fifteen units a ring should average to about 1.4 %.
The noise bench's unit steps (section 1.30) later gave an ea/eb ratio of
the fifteen units' means of 1.020 at tt and 1.021 to 1.023 at ss_cold in
three samples. The sensor bench's mismatch run
(``make mismatch-sensor``, ``signoff sim signoff/piatem.toml sensor
--corner tt --samples 5``, schematic, 2026-12-21, all five samples) gave
the following, each sample trimmed on its own 27 and 85 C readings,
against 2.93 C and 0.081 C without mismatch.

.. list-table::
   :header-rows: 1

   * - Seed
     - Error after trim (C)
     - Supply shift (C)
   * - 1
     - 2.617
     - 0.077
   * - 2
     - 3.059
     - 0.058
   * - 3
     - 2.908
     - 0.032
   * - 4
     - 2.957
     - 0.013
   * - 5
     - 2.733
     - 0.074

The error after trim scatters by 0.18 C (sigma) and stays within the
4.0 C limit in every sample; the supply shift scatters by 0.027 C.

2.6 Extracted ring pair
-----------------------

``signoff/vcro_pair.toml`` checks the drawn pair alone: DRC, LVS against
the schematic without its wire estimates, extraction of capacitance, and
ring B's f0 at VDIV on its own node against 1 to 12 counts a cycle. Its rail
is vrail's Thevenin equivalent at the pair's load at each corner (1.3066 V
and 9.48 kohm at tt), because vrail is not drawn. Ring B's f0 and K/f over 50 mV at VDIV
are listed below for the schematic, the compact drawing (extracted, commit
1e87148, ``signoff run signoff/vcro_pair.toml``, SIGNOFF PASS in 7.8
minutes) and the schematic with its wire estimates set to the drawn loads
(``signoff sim signoff/vcro_pair.toml ring --schematic`` on a copy of the
cells with 38 fF on each ring node, 370 fF on each steering node and the
drawn buffer loads). The first drawing gave 2.334 MHz and 0.453 per volt
at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic f0 (MHz) / K/f (1/V)
     - Extracted f0 / K/f
     - Schematic with drawn loads f0 / K/f
   * - tt
     - 4.009 / 0.401
     - 2.524 / 0.456
     - 2.516 / 0.443
   * - ss_cold
     - 4.402 / 0.491
     - 2.610 / 0.534
     - 2.589 / 0.551
   * - ff_hot
     - 3.304 / 0.387
     - 2.212 / 0.421
     - 2.223 / 0.411

The compact pair is 321 by 104 um. Its extracted loads (``signoff extract
signoff/vcro_pair.toml vcro_pair``, capacitance only) are 27.9 to 39.0 fF
on the ring nodes (mean 33.7 fF), 16.5 to 17.2 fF on the phases, 366 and
370 fF on the steering nodes, and 4 to 11 fF on each cell's inner nodes.
The schematic with those loads follows the extracted f0 within 0.8 % and
K/f within 3.2 % at the three corners. A 370 fF steering node against the
30 fF estimate moves neither f0 nor K/f at tt. The pair loads the rail
with 14.4 uA at tt, as the first drawing did, so the configuration's
Thevenin rail still holds there. ``make crossover`` has not been run on
the extracted pair.

2.7 Crossed corners
-------------------

Each block's shortest bench was run once, outside CI, at four crossings
that the specification's ranges allow, from a scratch configuration with
the benches of ``signoff/piatem.toml`` and the corners below (``signoff sim
build/crossed.toml BENCH --corner NAME -j 1``, schematic). The sensor bench
sweeps its own temperatures at each crossing's process, supply and
passives.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss, 1.98 V, -40 C, passives high
     - ff, 1.62 V, 125 C, passives low
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 125 C, passives high
   * - Error after trim (4.0 C)
     - 5.05 C at -40 C, unmet
     - 1.95 C
     - 7.02 C at -40 C, unmet
     - 3.28 C
   * - Supply shift (1.5 C)
     - 0.019 C
     - 0.019 C
     - 0.117 C
     - 0.013 C
   * - Ring counts a cycle (1 to 12)
     - 2.5 to 4.5
     - 2.9 to 5.4
     - 2.7 to 4.9
     - 2.6 to 4.8
   * - Reading's curvature (per volt)
     - +0.53
     - +0.21
     - +0.64
     - +0.04
   * - DCO idle (MHz)
     - 5.71
     - 6.66
     - 6.11
     - 4.75
   * - DCO ea/eb ratio, static / pulsed (3 %), 32-cycle pulsed windows
     - 0.995 / 0.970
     - 0.983 / 1.014
     - 1.023 / 0.957
     - 0.995 / 1.033
   * - The same, 100-cycle pulsed windows, nine cal units
     - 1.005 / 0.994
     - 0.985 / 1.029
     - 1.006 / 0.964
     - 0.995 / 1.031
   * - DCO start after aen
     - 0.50 us
     - 0.52 us
     - 0.46 us
     - 0.65 us
   * - Power-down current (2 uA)
     - 0.0003 uA
     - 0.034 uA
     - 0.0003 uA
     - 0.043 uA

Every block works at every crossing. The error after trim fails at both
slow crossings for the cause of section 1.10, and low passives make it
worse; it is listed in ``signoff/pending`` with the ring pair. The static
ea/eb ratio is within 2.3 % everywhere, but the pulsed ratio missed 3 % at
three crossings. Each pulsed window of the dcogain bench then held only
three to six ring periods, whose lengths scatter by 1 to 1.5 % against a
shift of 3 to 5 %. With pulsed windows of 100 cycles (``signoff sim
build/crossed.toml dcogain --corner C``, schematic, 2026-12-21) the ratio
is 0.994 at ss, 1.98 V and -40 C, but still 0.964 at ss, 1.62 V, -40 C with
low passives and 1.031 at ff, 1.98 V and 125 C with high passives, so the
window was not the whole cause. There an ea pulse gives 3.6 % less and
3.1 % more than an eb pulse of the same width, while the static gains
agree within 1.5 %, so the difference comes from the units' switching.
Its cause was not traced, and the miss is listed in ``signoff/pending``. At ff, 1.98 V and 125 C with high
passives the DCO runs at 0.88 MHz on seven units, so that window is now
112 cycles long. The longer deck (16.8 us) then ran into the bench's own
10-minute time-out at ss, 1.98 V and -40 C, and the bench's minutes were
raised to 20.

2.8 Counter function
--------------------

``make char-counter`` runs the counter bench at each corner (schematic,
2026-12-21). One error counter and one DCO counter share a clock from
clkgen and a phase from a ring-like output inverter with 10 fF of wire.
The phase toggles well inside five cycles (twice in one of them, which
must not count) and then once each at -150, -90, -30, +30, +90 and
+150 ps from the clock edge at tt. y is sampled 1 ns before each rising
edge, and an edge within 0.5 ns of a clock edge may count at either edge
as long as y and e agree on it. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Cycles checked
     - 20
     - 20
     - 20
   * - Wrong y cycles, error / DCO counter
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Error pulses judged, missing or extra
     - 9, 0
     - 10, 0
     - 9, 0
   * - Worst error pulse width error
     - 0.18 ns
     - 0.32 ns
     - 0.15 ns
   * - Nearest phase edge to a clock edge
     - 23 ps
     - 0.6 ps
     - 0.9 ps
   * - Highest y or e under hold, rail on and off
     - 9 mV
     - 7 mV
     - 21 mV

At ss_cold FF1 needs about 0.25 ns of setup. A phase edge 0.23 ns before
the clock edge is counted one cycle late there, and its error pulse runs
to that later edge, so the count and the error stay consistent.

2.9 Crossover of the ring pair
------------------------------

``make crossover`` steps ring A's input from VDIV - 5 mV to VDIV + 5 mV in
0.5 mV steps with ring B at VDIV and the thirty ring counters clocked at
32 MHz through clkgen. Each ring starts from one edge with aen high, and
each frequency is a least-squares fit to the rising and falling crossings
of five ring nodes over 0.35 to 1.15 us. A step counts as locked when its
ratio departs from the fitted line toward zero by more than five times
the sweep's own scatter plus the departure that its curvature leaves, or
when the phase difference between the rings stays put while the line
predicts drift.

At tt (``signoff sim signoff/piatem.toml crossover --corner tt``,
schematic, 2026-12-21, 42.8 minutes) no step was locked. The reading
followed a line of 0.409 per volt to within 4.6e-5, at VDIV, against a
threshold of 8.0e-5 from a scatter of 1.3e-5. The ratio ran from -2.630e-3
at -5 mV to +1.476e-3 at +5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - crossover_lock_mv
     - 0.00 mV
   * - crossover_residual_max
     - 4.64e-5
   * - crossover_slope
     - 0.409 per volt

Ring B rose by 12 % of ring A's change with its own input fixed (3.998358
to 4.000492 MHz), probably through the shared rail, so the reading's gain
against ring A's input alone is below the K/f measured with both inputs
moved. Ring A passes the counters' fs/8 at about +1.5 mV, where the
residuals swing by 3e-5 to 4.6e-5 (about 0.1 mV of input), below the
threshold. The window is short against the pull-in time of a weak lock
(about 20 us for a lock range of 0.2 %), so a weak lock would show as
pulling that depends on the start, not as a settled constant phase. The
ring's frequency did depend on the start by up to 8e-5 in trial runs at
+1 mV. The extracted pair was not run, because the models configuration
still simulates the schematic, and the DCO's fifteen counters are absent
from this bench, so clkgen's edges are faster than in the core.

Failures met while building it:

* Started from aen, the rings settled only by about 1.3 us, and 21 steps
  would have taken about 90 minutes. aen is high from the operating point
  and each ring starts from one edge, so periods lie within 5e-5 of their
  final value from 0.26 us.
* The last phase-difference sample fell just past a crossing set's last
  crossing by rounding. The sample time is clamped to the window's end,
  with a test that fails on the old code.
* One wild step tilted the fitted line, so that every other step looked
  locked. The search drops the worst step and refits, keeping at least
  half of the steps.

2.10 Noise
----------

The noise bench ran outside CI at tt with five mismatch samples
(``signoff sim signoff/piatem.toml noise --corner tt --samples 5 -j 1``,
2026-12-21, the model with parameters from schematic block runs and jitter
estimated from .noise), and at ss_cold and ff_hot with two samples each.
Each sample stopped after 100 conversions, its rms known to 6.3 to 8.1 %.
The table lists the samples at tt.

.. list-table::
   :header-rows: 1

   * - Sample
     - rms (C)
     - rms (LSB)
     - LSB a degree
     - c gD for ring A's / ring B's units
     - Time (s)
   * - 1
     - 0.2247
     - 0.920
     - 4.09
     - 1.088 / 1.102
     - 234
   * - 2
     - 0.2265
     - 0.936
     - 4.13
     - 1.146 / 1.096
     - 257
   * - 3
     - 0.2222
     - 0.884
     - 3.98
     - 0.970 / 0.950
     - 255
   * - 4
     - 0.2211
     - 0.888
     - 4.02
     - 0.991 / 0.981
     - 242
   * - 5
     - 0.2362
     - 0.954
     - 4.04
     - 0.968 / 0.999
     - 211

At ss_cold the two samples gave 0.2145 and 0.2012 C, and at ff_hot 0.3008
and 0.3269 C, where both rings run near an integer count a cycle (2.91
and 3.04). The whole sign-off run at commit 8ce8a6a, with five samples at
each corner, gave 0.221 to 0.236 C at tt, 0.201 to 0.235 C at ss_cold and
0.285 to 0.327 C at ff_hot. The row's 0.15 C is missed at every corner. With the tt
parameters of one run without mismatch and 100 conversions each, the
code's rms is 0.78 LSB with no jitter, 0.80 with the rings' jitter, 0.86
with the DCO's and 0.92 with both, so quantization dominates. At 4.1 LSB a
degree, quantization alone is about 0.19 C against the 0.05 C of the
architecture's budget. The slope is set by K/f, about 0.41 per volt
between the trim points against the design point of at least 0.8, at
which the same 0.92 LSB would be about 0.12 C. A sample takes 3.5 to 4.3
minutes against the 2 minutes budgeted: the parameter runs take 143 to
197 s, the trim readings 31 to 49 s and the model 12 to 28 s.

``make sweep-rates`` (the tt parameters, jitter off, 16 conversions at
each ring A rate from 3.90 to 4.10 counts a cycle in steps of 0.005)
gave 0.47 to 0.95 LSB rms and at most 2.06 LSB, with c gD of 1.029, and
no peak at 4.000 counts a cycle at that step. ``make sweep-temperature``
exists but has not been run.

