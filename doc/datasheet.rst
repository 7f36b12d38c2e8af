=========================================
PIATEM die-temperature sensor, datasheet
=========================================

1. Description
==============

PIATEM measures the die temperature of a power-management chip on SKY130
with 1.8 V devices and a pnp_05v5, from 1.62 to 1.98 V. The VBE of the pnp,
biased by the chip's PTAT current through a 1:8 cascoded mirror, drives
ring A of a matched pair of 15-stage voltage-controlled ring oscillators.
Ring B is driven by the chip's 1.2 V reference divided to about the VBE at
55 C. Both rings run from one local rail, VR, which is made from VREF
without an amplifier, so that the supply does not move their gain.

An opamp-less 1-1 MASH VCO ADC quantizes the rings. Each of the 30 ring
phases is sampled at 32 MHz by an error-generating 1-bit reset counter,
whose count bit forms the first-stage output and whose error bit steers one
of thirty identical unit currents into a DCO. Ring A's unit is on while its
error bit is high and ring B's while its bit is low, so the DCO carries
15 + EA - EB units and its own count holds the first stage's phase error
with one gain gD for both rings. The filter (YA1 - YB1) + c(1 - z^-1)Y2,
with c = 1/gD measured in the same conversion, leaves second-order shaping.
A sinc2 window of 128 cycles gives D, and the code is

   CODE = 2048 - 6144 D / NB,

where NB is ring B's windowed count. The code rises with temperature. A
reading beyond either end of the code's range, a ring whose mean count
leaves 1 to 12 counts a cycle, an NB of zero or a DCO gain under an eighth
of a count gives 4095, which reads as the hottest code, so that a dead ring
or a missing bias trips the chip's foldback.

2. Pins
=======

The IP has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 32 MHz, 0.2 ns edges
   * - RST_N
     - input
     - asynchronous reset of the logic, active low
   * - EN
     - input
     - conversion request, a level held until DONE
   * - IPTAT
     - input
     - PTAT bias sunk by the chip, 2.0 uA at 300.15 K
   * - VREF
     - input
     - 1.2 V reference, 500 ohm source
   * - CODE[11:0]
     - output
     - last code, held until the next DONE
   * - DONE
     - output
     - high from the end of a conversion until EN falls

3. Operation
============

A rising EN opens the clock gate and, two cycles later, asserts aen, which
powers the analog core through its hvt headers. The ring counters are held
while the front end, the rings and the DCO start. From cycle 20 after aen
the DCO is counted for 20 cycles idle, then for 20 cycles with nine
calibration units on after one settling cycle, and the datapath divides
the two counts into c in Q8. The ring counters are released at cycle 61,
when the calibration units turn off. Four intervals are discarded, so that
the DCO has left its calibration speed before its first difference is
taken, and 128 are accumulated. aen falls as the window closes, and the
datapath, which has its own enable and is clocked ahead of the analog
clock gate, divides in 16 cycles, starting two cycles after the window so
that its multiply by c has two cycles. CODE and DONE are set 216.5 cycles
(6.77 us) after EN rises. EN falling before DONE aborts the
conversion and switches the core off at once. RST_N low leaves CODE at 4095.

The datapath's register groups are clocked only in their own phase
(calibration, window, division and code) through the kit's clock-gate
cell, the window's triangle runs as two running totals without
multipliers, and the product by c, the negation, the range compare and
the divider see the sums only once, after the window, so about 80
registers are clocked in an average cycle of a conversion.

Between conversions only the always-on island of the logic (16 flip-flops
and its two clock-gate latches) runs from VDD. The analog core is behind
its headers, and the datapath behind its own header (``cells/dsphead.spice``,
ten 10 um hvt fingers switched by den), so its rail collapses and its cells
leak only through that header. CLK keeps running into the island, whose
clock-gate latch draws most of the power-down current.

4. Performance
==============

The figures below come from the bench logs of the whole sign-off run of
2026-12-21 (``.ci/run`` in a fresh clone at commit 0f344ff, whose two
failed items, mended since, change no figure). The
transistor figures are schematic simulations of the core in ngspice, the
noise and the model agreement come from the real-number model with
parameters from schematic block runs, and the logic's power from the
routed netlist. The ring pair is drawn and checked on its own, but the
core still simulates its schematic. The drawn pair, which the chip
carries, fails the error after trim at every corner (extracted, one deck
outside CI; design notes, section 1.13), so the table's tt
and ff_hot figures for that row hold for the schematic pair alone. Each
figure names its bench, and the limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Error after trim at -40 to 125 C (sensor bench)
     - 4.0 C
     - 2.93 C (schematic pair)
     - 6.00 C (unmet)
     - 1.93 C (schematic pair)
   * - Reading shift over 1.62 to 1.98 V at 27 C (sensor bench)
     - 1.5 C
     - 0.081 C
     - 0.019 C
     - 0.020 C
   * - Enable to first valid sample (converter bench)
     - 2.0 us
     - 1.25 us
     - 1.25 us
     - 1.25 us
   * - Enable to DCO at its idle frequency (converter bench)
     - 2.0 us
     - 0.62 us
     - 0.67 us
     - 0.45 us
   * - Power-down current, CLK running (power-down bench)
     - 2.0 uA
     -
     -
     - 0.445 uA
   * - Code error of a full conversion (converter bench)
     - 2 LSB at tt, 4 LSB
     - 0.88 LSB
     - 0.79 LSB
     - 0.99 LSB
   * - Active power, 1.8 V, 27 C (converter bench)
     - 450 uW
     - 297 uW
     -
     -
   * - Logic power at conversion activity, 1.8 V, 27 C (flow bench, routed)
     - 400 uW budget
     - 355 uW
     -
     -
   * - RMS noise of one conversion, worst sample (noise bench, model)
     - 0.15 C
     - 0.259 C (unmet)
     - 0.270 C (unmet)
     - 0.310 C (unmet)
   * - Model against the transistor code at 27 C (converter bench)
     - 0.5 C
     - 0.20 C
     - 0.42 C
     - 0.03 C

The power-down current at ff_hot is 0.043 uA for the analog core, 0.391 uA
for the always-on island with CLK running and 0.011 uA through the
datapath's header (schematic core, island and datapath in the kit's
standard-cell netlists, with the island's clock gates of design notes
section 1.20). It meets the 0.5 uA stretch goal.

The noise figures are estimates from the real-number model, with each
mismatch sample's parameters from its own schematic block runs, each DCO
unit's own gain and ring and DCO jitter estimated from .noise (five
samples at each corner). Quantization dominates them, and the code moves
only about 4.1 LSB a degree because the ring pair's K/f is about half its
design point (design notes, sections 1.30 and 2.10).

The model agreement compares the transistor code of the conversion at
27 C (the typical corner, and ss_cold and ff_hot at their own process and
supply) with the model's mean code over 100 conversions with random start
phases, on parameters from block runs that the converter bench makes
ahead of its conversion, in degrees through the corner's trim slope
(4.08, 4.19 and 4.01 LSB a degree).

The logic closes timing through the stock OpenROAD flow for sky130hd with
3.727 ns of setup slack at ss_n40C_1v60 and 0.138 ns of hold slack at
ff_n40C_1v95, with a 5 % derate, on the routed layout with its extracted
parasitics, and routes its 2215 cells with no violation in 14.8 minutes.
Its power, 355 uW at tt, is taken from a gate-level conversion of the
routed netlist, against a budget of 400 uW (the IP's total is about
650 uW during a conversion).

The logic's self-checking bench around the real-number model passes all
39 of its cases with no unknown output after reset in Icarus (model with
round typical parameters).

Before the trapezoidal rule was damped, the counters' latches could flip
within one 1 ns time step and lose counts, which gave 6.20 LSB at tt
(design notes, section 1.18).

The error after trim at ss_cold is set by the ring pair's K/f, which falls
with temperature (design notes, sections 1.10 and 2.1). Between -40 and
125 C at tt the reading moves about 4 LSB of the code a degree, so one LSB
is about 0.24 C.

The curves below are written by ``make plots`` from the sensor bench of
that sign-off run and from ``make char-vcro`` at tt on the rings' internal
nodes (schematic, 2026-12-20).

.. image:: plots/error_after_trim.png
   :alt: error after a 27 and 85 C trim against temperature at tt, ss_cold and ff_hot

.. image:: plots/ring_pair_tt.png
   :alt: ring frequencies at VDIV and K/f against temperature at tt

The drawn ring pair is shown below (``make layout-plot``), 321 by 104 um.
Its extracted netlist runs at 2.52 MHz at tt against the schematic's
4.01 MHz (``signoff run signoff/vcro_pair.toml``, extracted).

.. image:: plots/vcro_pair_layout.png
   :alt: layout of the interleaved ring pair with its common-centroid steering resistors

5. Status
=========

The core, the counters, the steered DCO with its per-conversion
calibration, the fail-safe logic with its phase-gated datapath, the
real-number model with its parameters from block runs, and the drawn
ring pair exist. The ring pair misses its design point (K/f of 0.52 per
volt against 0.8, the error after trim at ss_cold, and, as drawn, the
error after trim at every corner), and its layout is
not yet simulated in the core. The noise misses its limit at every
corner. The calibration's idle window still opens before the slowest DCO
start seen (0.728 us at ss and 27 C), because the symmetric schedule that
would fix it missed the typical conversion row on transistors (design
notes, section 1.28). The DCO's own counter without the error path is
built and passes its function bench at every corner, but it stays out of
the core because it costs more to simulate than an error counter with
its error output unused (design notes 1.16). Every open row stands in
``signoff/pending`` with its reason.
