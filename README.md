# PIATEM

PIATEM is a die-temperature sensor IP for a power-management chip on SKY130
(sky130A, 1.8 V devices and pnp_05v5, 1.62 to 1.98 V). It wakes from
power-down, converts in about 6 us and sleeps again. A pnp_05v5 VBE drives
ring A of a matched pair of voltage-controlled ring oscillators, and a
res_high_po division of the chip's reference drives ring B. An opamp-less 1-1
MASH VCO ADC quantizes their frequency difference: error-generating 1-bit
reset counters extract the first ring stage's phase error, a DCO requantizes
it, and a noise-cancellation filter and a sinc2 window of 128 cycles leave
second-order shaping. The 12-bit code is 2048 - 6144 D/NB, the windowed
difference of the rings over ring B's own count, so it rises with
temperature. A two-point trim at 27 and 85 C, outside the IP, maps it to
degrees.

```
 IPTAT -> cascoded pfet mirror 1:8 -> pnp_05v5 -VBE-> RS -> ring A -15 phases-> 15 errcnt -ya, ea-+
 VREF --> res_high_po divider ------------------VDIV---> ring B -15 phases-> 15 errcnt -yb, eb-+
 VREF --> vrail -> VR (rings)     vrail -> VRD (DCO)                                         |
                               ea (speed), eb (slow), cal -> DCO -15 phases-> 15 errcnt -yd--+
 CLK --> clock gate (piatem_ctrl) --> clkgen --> 45 errcnt                                    |
 EN ---> piatem_ctrl (always on) <--> piatem_dsp (own enable den, clocked ahead of the gate) <-+
           |--> aen, cal, hold_r, hold_d       |--> CODE[11:0], DONE
```

## Results

The table below gives the figures of the whole sign-off run of 2026-12-20
(`.ci/run`, so `signoff run signoff/piatem.toml`, in a fresh clone at the
commit that set device bypass in the converter bench; schematic netlists,
no layout), read from its bench logs. That run's last conversion, at ff_hot
and 27 C for the model-agreement row that is not built yet, and its planted
fault had not finished when this page was written, so its verdict and total
time are not recorded. The limits are the specification's.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| error after trim | sensor.error_max_c | 4.0 C | 3.06 | 2.78 | 3.24 | met (stretch 2.0 C unmet) |
| supply shift | sensor.supply_shift_c | 1.5 C | 1.26 | 1.30 | 1.59 | unmet at ff_hot |
| wake time | wake.valid_us | 2.0 us | 0.97 | 1.36 | 0.94 | met |
| DCO start | wake.dco_start_us | 2.0 us | 0.67 | 0.56 | 0.78 | met |
| power-down current | powerdown.idd_ua | 2.0 uA | | | 0.044 | met, stretch 0.5 uA met |
| conversion at typical | converter.code_error_lsb | 2 LSB | 0.06 | | | met |
| conversion | converter.code_error_lsb | 4 LSB | 0.06 | 1.38 | 0.99 | met |
| active power | converter.power_uw | 450 uW | 367 | | | met |
| noise | noise.rms_c | 0.15 C | | | | not built |
| model agreement | converter.model_error_c | 0.5 C | | | | not built |
| logic bench, reset, slack, routing | logic.*, flow.* | | | | | not built |

A conversion of the whole core took 42 to 50 minutes on one thread in that
run, with device bypass. The code error of one conversion is near its
limit at typical: the same conversion without bypass gave 0.86 LSB, and
with bypass and a looser abstol 2.56 LSB, against the ideal that the bench
now takes over exactly the window. The causes, the DCO's unequal speed and
slow unit gains and the rings' period scatter under the counters, are in
doc/design_notes.rst.

The open rows and every part not built yet are listed
in `signoff/pending`.

## Use

Two commands set up the machine and run the main job, one typical
conversion on transistors with the logic in d_cosim, and the project's own
tests:

```
make setup convert
make setup test
```

`make setup` installs the Debian packages that the build uses and checks that
ngspice, Icarus Verilog, Yosys, the sky130A PDK under `$PDK_ROOT` and
`signoff` are present. Other targets are `make sensor`, `make wake`,
`make powerdown` (one bench at tt, or at `CORNER=ss_cold` or `ff_hot`),
`make char-vcro` (the ring pair's K/f at every corner), `make char-dco`
(the DCO's unit gains at every corner), `make plots` (the datasheet's PNG
curves in doc/plots from a finished sign-off run and char-vcro run, through
gnuplot), `make netlists` (rewrites the generated core top and power-down
deck) and `make signoff`.

## Sign-off

The project requires the `signoff` command, which is installed on the
project's machines and is not part of this repository. `signoff run
signoff/piatem.toml` runs every bench at the corners of the locked limits and
judges each figure against the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`, which CI prints on every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core top |
| rtl/ | piatem_ctrl, piatem_dsp and the d_cosim top |
| benches/ | ngspice decks and Tcl command benches, with their libraries |
| scripts/ | generators of the core top and the power-down deck |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, cases and planted faults |
| doc/ | datasheet notes, design notes and the review record |
