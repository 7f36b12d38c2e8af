# PIATEM

PIATEM is a die-temperature sensor IP for a power-management chip on SKY130
(sky130A, 1.8 V devices and pnp_05v5, 1.62 to 1.98 V). It wakes from
power-down, converts in about 6.7 us and sleeps again. A pnp_05v5 VBE drives
ring A of a matched pair of voltage-controlled ring oscillators, and a
res_high_po division of the chip's reference drives ring B. An opamp-less
1-1 MASH VCO ADC quantizes their frequency difference: error-generating
1-bit reset counters extract the first ring stage's phase error, each error
bit steers one of thirty identical unit currents into a DCO, the DCO's gain
is calibrated in every conversion, and a noise-cancellation filter and a
sinc2 window of 128 cycles leave second-order shaping. The 12-bit code is
2048 - 6144 D/NB, the windowed difference of the rings over ring B's own
count, so it rises with temperature, and any reading out of range gives
4095. A two-point trim at 27 and 85 C, outside the IP, maps it to degrees.

```
 IPTAT -> cascoded pfet mirror 1:8 -> pnp_05v5 -VBE-> RS -> ring A -15 phases-> 15 errcnt -ya, ea-+
 VREF --> res_high_po divider ------------------VDIV---> ring B -15 phases-> 15 errcnt -yb, eb-+
 VREF --> vrail -> VR (rings)                                                                  |
 VREF (gate) -> unit bias; ea on while high, eb on while low, cal -> DCO -15 phases-> 15 errcnt -yd--+
 CLK --> clock gate (piatem_ctrl) --> clkgen --> 45 counters                                   |
 EN ---> piatem_ctrl (always on) <--> piatem_dsp (own enable den, clocked ahead of the gate) <-+
           |--> aen, cal, hold_r, hold_d       |--> CODE[11:0], DONE
```

## Results

The table below gives the figures of the whole sign-off run of
2026-12-21 (`.ci/run` in a fresh clone at commit 0f344ff, with an empty
HOME), which took 93 minutes on this project's 8-core machine,
over the 75 minutes that the architecture allows. That run ended in
SIGNOFF FAIL on two items mended since, which change no figure: the
pending rows of the two model agreement rows, which it met, and the
NCF sign fault's patch, which no longer applied to the phase-gated
datapath (the mended patch fails the logic bench with 10 failures). The transistor rows are
schematic simulations, the noise row comes from the real-number model
with parameters from schematic block runs and jitter estimated from
.noise (the worst of five mismatch samples at each corner), the model
agreement compares the transistor code at 27 C with the model's mean code
over 100 conversions on parameters from block runs at the same corner,
and the flow rows come from the routed layout with extracted parasitics.
The logic draws 355 uW at conversion activity at tt (flow bench, routed
netlist in the kit's cells), within its 400 uW budget, beside the
transistors' 297 uW. The drawn ring pair is checked in its own
configuration and not yet simulated in the core. The limits are the
specification's.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| error after trim | sensor.error_max_c | 4.0 C | 2.93 | 6.00 | 1.93 | unmet at ss_cold, and on the drawn ring pair at every corner, pending |
| supply shift | sensor.supply_shift_c | 1.5 C | 0.081 | 0.019 | 0.020 | met |
| wake time | converter.valid_us | 2.0 us | 1.25 | 1.25 | 1.25 | met |
| DCO start | converter.dco_start_us | 2.0 us | 0.62 | 0.67 | 0.45 | met |
| power-down current | powerdown.idd_ua | 2.0 uA | | | 0.445 | met, stretch 0.5 uA met |
| conversion at typical | converter.code_error_lsb | 2 LSB | 0.88 | | | met |
| conversion | converter.code_error_lsb | 4 LSB | 0.88 | 0.79 | 0.99 | met |
| active power | converter.power_uw | 450 uW | 297 | | | met |
| noise | noise.rms_c | 0.15 C | 0.259 | 0.270 | 0.310 | unmet, pending (model) |
| model agreement at typical | converter.model_error_c | 0.5 C | 0.20 | | | met |
| model agreement at 27 C | converter.model_error_c | 0.5 C | | 0.42 | 0.03 | met |
| logic bench | logic.failures | 0 | 0 | | | met (RTL and model) |
| logic reset | logic.reset_unknowns | 0 | 0 | | | met (Icarus) |
| setup slack | flow.setup_slack_ns | 0 ns | 3.727 | | | met (slow and fast libraries, 5 % derate) |
| hold slack | flow.hold_slack_ns | 0 ns | 0.138 | | | met |
| routing | flow.route_violations | 0 | 0 | | | met |

The model agreement is taken at 27 C, so at ss_cold and ff_hot its
conversions run at those corners' process and supply at 27 C, where the
conversion's own code errors were 1.71 and 0.20 LSB.

The drawn ring pair (`signoff/vcro_pair.toml`) passes DRC, LVS, extraction,
its f0 row on the extracted netlist and its planted layout fault; the
compact drawing runs at 2.52 MHz at tt against the schematic's 4.01 MHz,
so the core still simulates the schematic. Simulated with the front end,
the drawn pair fails the error after trim at every corner (extracted, one
deck outside CI; design notes, section 1.13). `make crossover`
found no lock between the rings on the schematic pair at tt.

The open rows and every part not built yet are listed in
`signoff/pending`, which CI prints on every run.

## Use

Two commands set up the machine and run the main job, one typical
conversion on transistors with the logic in d_cosim (with the model's
block runs ahead of it and the model's conversions after it), and the
project's own tests:

```
make setup convert
make setup test
```

`make setup` installs the Debian packages that the build uses and checks that
ngspice, Icarus Verilog, Yosys, the sky130A PDK under `$PDK_ROOT` and
`signoff` are present. Other targets are `make sensor` and `make powerdown`
(one bench at tt, or at `CORNER=ss_cold` or `ff_hot`), `make char-vcro`
(the ring pair's K/f at every corner), `make char-dco` (the DCO's unit gains
at every corner), `make char-counter` (the error and DCO counters' function
at every corner), `make mismatch` (the sensor bench and the DCO's unit gains
at tt with five fixed seeds), `make layout` (the drawn ring pair from its
Magic script, into build/layout), `make layout-check` (its DRC and LVS),
`make layout-plot` (its picture in doc/plots), `make plots` (the
datasheet's curves from a finished sign-off run and char-vcro run, through
gnuplot), `make netlists` (rewrites the generated core top), `make model`
(the real-number model around the logic, in Icarus), `make logic-bench`
(the logic's self-checking bench around the model and its reset test),
`make model-params` (the model's parameters from block runs at each
corner, with ring and DCO jitter estimated from .noise), `make
check-params` (one parameter run at tt, checked for the DCO's unit
matching), `make sweep-rates` and `make sweep-temperature` (the model's
code near integer ring rates and over temperature), `make flow` (the
logic through the stock OpenROAD flow for sky130hd) and `make signoff`.
`tclsh scripts/counts.tcl FILE` checks every counter's output against
its phase in a conversion's waveform file, for a conversion deck that
saves the counters' outputs (the sign-off deck does not).

## Sign-off

The project requires the `signoff` command, which is installed on the
project's machines and is not part of this repository. `signoff run
signoff/piatem.toml` runs every bench at the corners of the locked limits and
judges each figure against the specification, and `signoff run
signoff/vcro_pair.toml` checks the drawn ring pair (DRC, LVS, extraction and
its own row). CI runs both. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`, which CI prints on every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core top |
| layout/ | the ring pair's Magic script, its row's deck and its plot script |
| rtl/ | piatem_ctrl, piatem_dsp and the d_cosim top |
| model/ | the real-number model of the analog core around the logic |
| benches/ | ngspice decks and Tcl command benches, with their libraries |
| scripts/ | generator of the core top, the plots and the counters' count check |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, cases and planted faults |
| doc/ | datasheet notes, design notes and the review record |
