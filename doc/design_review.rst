===========================
PIATEM design review record
===========================

1. Scope
========

The plan of the PIATEM core was reviewed twice before and during the first
circuit, by reading and hand calculation against the specification. The
first circuit and the revised plan were then reviewed in turn (sections 4
and 5), and the corners, the drawn pair and the model after them
(section 6), from its netlists, benches and one run of each bench. Each
finding below gives the failing case, its severity, the fix taken into the
design and the test or run that covers it. A cover that does not exist yet is
marked as such, and its part stands in ``signoff/pending``.

2. First review of the plan
===========================

The first review found the twelve cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - The ratio fA/fB does not cancel drift of K/f. With rings on VDD the
       intercept of f(V) follows VDD and the thresholds, 8 C or more after
       trim at -40 C.
     - blocker
     - Rings run from ``vrail``, a VDD-independent rail with a replica stack
       and a VREF-derived drop. K/f is measured before the sensor bench.
     - ``make char-vcro``, row error_after_trim (sensor bench)
     - yes
   * - 2
     - Supply shift near 9 C against 1.5 C, because the rings swung to VDD.
     - blocker
     - Same rail, and a cascoded IPTAT sink of at least 20 Mohm in every
       bench.
     - row supply_shift (sensor bench at 1.62, 1.8 and 1.98 V)
     - yes
   * - 3
     - MASH sign inverted, so the filter kept -(1 - z^-2) of the residue.
     - blocker
     - Ring A's error bits speed the DCO and ring B's slow it; the filter
       adds +c(1 - z^-1)Y2.
     - row conversion_typical; ``tests/test_generated.tcl`` checks the DCO
       port order; the logic testbench has DCO step cases
     - yes
   * - 4
     - A fixed power-of-two c leaves up to 6.7 LSB near integer phase steps.
     - blocker
     - c = 1/gD measured in every conversion from 16 idle and 16 calibration
       cycles. The first cut uses a fixed c from the gain measured at
       typical.
     - rows conversion and conversion_typical; ``make char-dco`` for the
       DCO's unit gains
     - partly; the calibration is not built
   * - 5
     - Power-down leakage of 7 to 10 uA from unheaded counters, buffers and
       the datapath.
     - blocker
     - hvt headers on every block, clamps on y, ea and eb through the
       counters' hold, a clock gate, a gated datapath, an always-on island
       of at most 16 flip-flops.
     - row powerdown_current, with each block's current printed; the
       island in the kit's cells with CLK running, and the datapath's
       header with its cells' leakage (design notes 1.20)
     - yes
   * - 6
     - Unequal source resistance at the ring inputs, 2.9 C for 1 uA of common
       input current.
     - blocker
     - Series res_high_po RS in ring A's input.
     - sensor bench prints i(vin_a) and i(vin_b) at both supplies
     - yes
   * - 7
     - The VBE bow was understated and VDIV sat at 65 C.
     - major
     - VBE table of the kit's model, divider ratio 0.585, K/f drift shaped
       against the bow.
     - sensor bench prints VBE and VDIV at every temperature
     - yes
   * - 8
     - The code clamped at the cold corner with an 8192 scale.
     - major
     - 6144 scale and 4095 for a dead ring or an NB of zero.
     - logic testbench clamp and range cases; row conversion
     - yes
   * - 9
     - Active power above 450 uW with a datapath clocked throughout.
     - major
     - Logic clocked only in the phase that needs it; the row is taken on
       transistors and the logic's power from the flow is stated beside it.
     - row active_power; the flow's power report
     - transistors yes, flow not built
   * - 10
     - The EN protocol contradicted itself (one-cycle pulse, stopped clock,
       no synchroniser).
     - major
     - EN is a level held until DONE, synchronised by two flip-flops, aen
       falls asynchronously with EN.
     - logic testbench abort, pulse, reset and stopped-clock cases
     - yes in the project's testbench; the logic bench row is not built
   * - 11
     - Rings A and B may lock at the crossover through coupling of
       interleaved phase wires.
     - major
     - Grounded shields and separate routing in the drawn core, and
       ``make crossover`` on the extracted pair.
     - ``make crossover``
     - partly; the pair is drawn with shields, and the bench found no
       lock on the schematic pair at tt (design notes 2.9); the extracted
       pair is not yet simulated
   * - 12
     - CI time of about 50 minutes.
     - minor
     - The converter bench keeps trtol at 7 beside the XSPICE devices and
       uses device bypass, its time-out is 100 minutes and it prints its
       run time; the circuit fault is aimed at the one-run powerdown row.
       Six conversions still dominate a sign-off run (design notes,
       transient run time).
     - converter bench prints its run time
     - yes

3. Second review of the plan
============================

The second review worked five more cases through the plan. All five held
for the plan as it was written, and the fixes below were taken in before the
first circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 13
     - The datapath loses its rail and clock when aen falls at the end of the
       window, before the 16 divider cycles, so DONE never comes.
     - blocker
     - piatem_ctrl drives a separate datapath enable ``den`` and clocks the
       datapath ahead of the analog clock gate. den stays high until CODE is
       stored.
     - logic testbench (den falls with DONE, EN to DONE); converter bench
       reaches DONE
     - yes; a power-loss model in the logic bench is not built
   * - 14
     - With code = 2048 + 6144 D/NB the code falls with temperature, so the
       fail-safe 4095 reads as extreme cold.
     - blocker
     - code = 2048 - 6144 D/NB, so a lower VBE gives a higher code.
     - logic testbench (A slower than B gives a code above 2048; dead ring
       gives 4095); ideal code in ``benches/lib/measure.tcl`` and its tests
     - yes
   * - 15
     - The gated datapath wakes in a random state with no reset, and its
       code and done float into the island.
     - blocker
     - piatem_ctrl holds the datapath in reset until den is up and gates its
       code and done with den.
     - logic testbench reset cases; the logic bench around the model
       drives every datapath register unknown while den is low (row
       logic_bench)
     - yes
   * - 16
     - The accuracy rows ran without the DCO's load on the rings' rail.
     - major
     - The DCO has its own instance of ``vrail``, so the rings' VR never
       carries its load. The sensor bench simulates the rings' signal path
       with each counter's input gates as load; the converter bench runs
       the whole core with the counters clocked.
     - sensor and converter benches
     - yes
   * - 17
     - Both supply-current rows leave out the datapath.
     - major
     - The flow's logic power is to be added to the active power, and the
       datapath's header, loaded by its cells' leakage, to the power-down
       bench.
     - power-down bench (design notes 1.20); the flow bench prints the
       logic's power at conversion activity, 1.32 mW at tt against its
       80 uW budget (design notes 1.22, listed in ``signoff/pending``)
     - partly

4. Review of the first circuit
==============================

The first circuit was reviewed from its netlists and benches and from one
run of each bench at one corner, with a sensor deck rerun with the rings'
internal nodes saved. The findings below carry the numbers R1 to R7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - CI took 7184 s of the 7200 s a landing allows, and the conversions,
       listed last in the locked rows, started last.
     - blocker
     - The locked rows list the conversions first and read the wake from
       the converter, so the wake deck is retired. The conversion was
       profiled (design notes 1.3 and 1.14).
     - ``.ci/run`` prints its elapsed minutes
     - yes; the 60-minute budget is not reached (design notes 1.14)
   * - R2
     - Ring frequencies timed on the buffered phase, whose 0.2 ns edges fall
       between 1 ns steps, scatter a period by 0.15 % and moved single
       temperatures by up to 2.1 C.
     - major
     - Every ring and DCO frequency is timed on the ring's internal node at
       the mid-point of its own swing.
     - sensor, converter, char-vcro and char-dco benches;
       ``tests/test_measure.tcl`` and ``tests/test_wake.tcl``
     - yes
   * - R3
     - The DCO's speed and slow units had unequal gains (0.89 and 1.17 at
       tt, 0.44 and 1.22 at ss_cold), so each ring's first-stage error was
       cancelled with a different, wrong gain.
     - blocker
     - Thirty identical steered units, ring A's on while ea is high and ring
       B's while eb is low, and nine cal units of the same kind.
     - ``make char-dco`` (ea and eb gains within 3 % at every corner)
     - yes
   * - R4
     - K/f of 0.40 to 0.52 per volt against KVCO near f0 per volt, and the
       reading's curvature (0.36, 0.58 and 0.20 per volt) sets the error at
       -40 C, -5.96 C at ss_cold.
     - blocker
     - K/f of at least 0.8 per volt and curvature under 0.25 per volt at
       every corner. Three re-sizings failed (design notes 1.10); the ring
       pair needs a change of structure.
     - row error_after_trim; ``make char-vcro``
     - yes; the row is unmet at ss_cold and pending
   * - R5
     - A second vrail only biased the DCO, 51 uW.
     - minor
     - The DCO's bias is an lvt nfet on VREF over a res_high_po, with no DC
       current from the pin.
     - row active_power, with the converter's power by block
     - yes
   * - R6
     - The DCO's counters carried an unused error path.
     - minor
     - ``dcocnt`` (FF1, FF2 and the count XOR) was built and passes
       ``make char-counter``, but under the KLU solver it costs more
       Newton iterations than an error counter in every variant tried, so
       the core keeps error counters on the DCO (design notes 1.16).
     - ``make char-counter``; ``tests/test_generated.tcl`` counts 45
       counters
     - no; listed in ``signoff/pending``
   * - R7
     - The supply shift at ff_hot was unmet at 1.59 C.
     - major
     - The figure was R2's artefact: on the ring nodes it is 0.08, 0.07 and
       0.001 C at tt, ss_cold and ff_hot.
     - row supply_shift
     - yes

5. Review of the revised plan
=============================

The plan as revised after the first circuit was reviewed once more against
the specification. Its findings carry the numbers R8 to R12.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R8
     - A clock gate that opens only while EN is high never sees EN fall,
       and reset put CODE at 0, the coldest code.
     - major
     - The island is clocked while EN differs from its synchronised copy
       (already so in the RTL), and CODE resets to 4095.
     - logic testbench reset, abort and DONE cases
     - yes
   * - R9
     - 16-cycle windows with two cal units give 32 +/- 2 counts, 6 to 12 %
       of error in c, and the idle window opened before the DCO settled.
     - major
     - Windows of 20 cycles from cycle 20 after aen with nine cal units
       and a rise of cal at cycle 40; the rings are released at cycle 61.
       With eight units the conversion at ss_cold measured 39.2 counts of
       difference; with nine it measured 43.4 (design notes 1.12, 2.4).
     - logic testbench calibration cases; the converter prints the DCO's
       start, the idle window's opening, its measured gain and the
       calibration difference
     - yes
   * - R10
     - One unit where two were meant (ring A's error reached the DCO only
       while ring B's matching bit was high), and the filter's pairing of
       Y1 and (1 - z^-1)Y2 across cycles left about 0.5 LSB rms.
     - major
     - Thirty units, one for each error bit. The pairing is to be chosen
       on the model.
     - ``tests/test_generated.tcl`` checks the DCO's ports; the model
       exists, and a trial of the other pairing on it is recorded in
       design notes 1.19, but no pairing has been set against the
       transistors
     - partly
   * - R11
     - A reading above +1/3 clamped to code 0, so an open pnp read as
       extreme cold, and the 2-to-6 counts rule could trip healthy rings.
     - major
     - Any reading out of range gives 4095, and the counts rule is 1 to 12
       counts a cycle.
     - logic testbench range, counts and far-faster-ring cases
     - yes
   * - R12
     - The CI budget rested on a conversion time that no run had shown.
     - major
     - Five conversions in the locked rows, the wake from the converter,
       and the conversion profiled before the budget is taken as met.
       Device bypass, once used to save time, gave wrong counts and is
       off (design notes 1.17).
     - ``.ci/run`` prints its elapsed minutes
     - yes; the budget is not reached (97 minutes in the CI run of commit
       938d26a, with conversions of 71 to 96 minutes under its load)

6. Review of the corners, the drawn pair and the model
======================================================

The landings up to the model, the noise bench, the logic's bench, reset
test and flow were reviewed from their netlists, benches and design notes
and from one whole sign-off run in a fresh clone, together with one fresh
reading of the plan as revised after it. Its findings carry the numbers
R13 to R20; R21 comes from a later simulation of the drawn pair (design
notes, section 1.13). R13 to R15 and R21 belong to the ring pair's
redesign, which has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R13
     - The error after trim fails at ss_cold (-6.00 C at -40 C). The errors
       at -40 and 125 C have opposite signs at every corner, because K/f
       falls steeply when cold and flattens above 85 C, so its curvature is
       as large a term as its slope.
     - blocker
     - A second shaping term beside VR's slope (curvature in VR, or
       steering resistors of mixed temperature coefficient), sized at five
       temperatures at the three corners and the crossed ones; char-vcro
       prints the slope, the cold and hot excess, and the steering weight
       and the cell's own gain apart.
     - row error_after_trim; ``make char-vcro``
     - no; listed in ``signoff/pending``
   * - R14
     - The drawn ring pair runs at 2.52 MHz against the schematic's 4.01 MHz
       (28 to 39 fF of drawn load a ring node against 2 fF estimated), and
       the drawn block's f0 row accepts 1.07 to 12.8 MHz.
     - major
     - The schematic carries each node's drawn load, the pair is resized to
       f0 near 4 MHz with it, its layout key is set so that every bench
       simulates the extracted pair, and its row holds f0 near its design
       point.
     - ``signoff/vcro_pair.toml`` and every bench on the extracted pair
     - no; listed in ``signoff/pending``
   * - R15
     - The noise row is set by the code's slope (4.1 LSB a degree) and c
       (2.46 at tt, 4.14 at ss_cold); gD near 1 cannot be had with 15 units
       on at idle and 7.5 counts a cycle.
     - blocker
     - The code's slope at least 7.8 LSB a degree and gD at least 0.4 at
       every corner, with a noise budget per corner that includes the
       calibration's error.
     - row noise
     - no; listed in ``signoff/pending``
   * - R16
     - The calibration's idle window opens 0.713 us after EN, and the
       conversion at ss and 27 C saw the DCO start at 0.728 us.
     - major
     - An idle, loaded, idle schedule from interval 30 was built and passed
       the model's late-start and drift cases, but its transistor
       conversion at tt missed the typical row (3.72 LSB, design notes
       1.28), so the schedule from interval 20 stays. The converter prints
       the DCO's start beside the idle window's opening and c gD over the
       logic's own windows.
     - logic testbench late-start case; converter bench
     - no; listed in ``signoff/pending``
   * - R17
     - CI took 6685 s of 7200 on the landing machine, with conversions at
       two thirds of a core beside noise samples that ran two simulations
       at once.
     - major
     - Every bench runs one simulation at a time, the model's block runs
       go only into conversions at 27 C, and the DCO's units take their
       gains from their source currents instead of thirty unit steps.
       reltol 2e-3 (19 % fewer Newton iterations on the first 1.2 us at
       tt) lost DCO counts at tt and ss_cold and is not used, and no
       counter variant was cheaper (design notes 1.31).
     - ``.ci/run`` prints its elapsed minutes
     - no; 93 minutes in the whole run at commit 0f344ff, listed in
       ``signoff/pending``
   * - R18
     - The logic drew 1.32 mW at conversion activity against an 80 uW
       budget that the kit's cells cannot reach.
     - major
     - Register groups clocked in their phase through the kit's clock-gate
       cell, the window's triangle as two running totals, the product by c
       once after the window, and a clock tree of small buffers without
       insertion-delay balancing: 355 uW against the 400 uW budget in the
       whole run at commit 0f344ff (design notes 1.25).
     - flow bench, logic bench, known-answer tests
     - yes; the 300 uW aim is not met
   * - R19
     - One conversion's quantization is a large share of the model
       agreement's 0.5 C.
     - major
     - model_error_c takes the model's mean over 100 conversions with
       random start phases, on parameters from block runs that the
       converter makes ahead of its conversion, and prints the ideal code
       beside both (design notes 1.29).
     - rows model_agreement_typical and model_agreement;
       ``tests/test_agreement.tcl``
     - yes
   * - R20
     - The noise bench applied one ea and one eb unit's gain to all
       fifteen of each kind, which made their mismatch coherent.
     - minor
     - Each of the thirty units takes its own gain in the sample's
       mismatch run, from one stepped unit of its kind scaled by its own
       source current, and the model weights each error bit by its own
       unit's gain (design notes 1.30).
     - row noise; ``tests/test_params.tcl``, ``tests/test_noise.tcl``
     - yes
   * - R21
     - Simulated with the front end, the drawn pair fails error_after_trim
       at every corner; tt and ff_hot meet it on the schematic pair only.
     - blocker
     - Documents name the schematic pair.
     - error_after_trim on the extracted pair
     - no; pending
