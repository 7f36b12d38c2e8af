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
FIX_RING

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

1.4 Duplicate ring cell
-----------------------

The first DCO carried a private copy of ``vcro_cell``. ngspice ignores a
second definition of a subcircuit with only a warning, so the DCO silently
simulated the ring pair's cell. The copy was removed.

1.5 Wide ports in d_cosim
-------------------------

ngspice's Icarus bridge places the bits of a port wider than 32 bits in the
wrong order, and the upper bits of a 48-bit port never received a value. The
logic's d_cosim top therefore takes its 48 input bits as a 16-bit and a
32-bit port, joined inside.

1.6 Bias sink of the benches
----------------------------

The first cascoded PTAT sink delivered 1.56 uA for 1.7 uA at ss_cold,
because its diode and its mirror device sat at different drain voltages. The
diode is now cascoded like the output, and the sink delivers 1.70 uA from
0.35 V up with an output resistance above 100 Mohm.

2. Characterisation records
===========================

CHAR_RECORDS
