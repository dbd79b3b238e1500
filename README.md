# Derating thermometer

The derating thermometer is an analog temperature sensor macro on IHP SG13G2 for the derating loop of automotive power-stage controllers. It gives VTEMP = 5 mV/K × T, from about 1.17 V at −40 °C to 1.99 V at 125 °C, from a 3.0 to 3.6 V supply on sg13_hv MOS, and is trimmed once in production at 27 °C.

A 1:8 npn13G2 pair, 32 unit instances against 256, runs at equal currents, and a two-stage error amplifier holds its ΔVBE across R1. A PMOS mirror copies the PTAT current ΔVBE/R1 (2.5 µA at 27 °C by design) into a string of 831 identical rppd units, so the gain is a ratio of like resistors. A 64:1 transmission-gate mux picks the tap for the 6-bit trim code, and a unity-gain buffer drives the host ADC. The error amplifier and the buffer use composite cascode stages biased in weak and moderate inversion and sized by inversion coefficient (T. M. Waddel, "A Design Basis for Composite Cascode Stages Operating in the Subthreshold/Weak Inversion Regions", Chapters 4 and 7): a wide upper device at low IC over a narrower lower device with the same gate gives cascode gain with no cascode bias line.

```
 vdd ──┬──────────────┬───────────────┬──────────────────────┐
       │ MP1          │ MP2           │ MP3                  │
       │  PMOS mirror, gate pg                               │
  start-up ──► pg ◄──── error amp ◄── (+) vb, (−) va        │
       va             vb                               gain string, 831 units
       │              R1                               taps t0..t63 at 768..831 units
       Q1 (32 units)  Q2 (256 units)                        │
 vss ──┴──────────────┴────────── trim mux ◄── trim[5:0] ────┘
                                     │
                                   buffer ──► vtemp ──► ADC switch and 2 pF
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| en | input | Enable, active high |
| pd | input | Power-down, active high, overrides en |
| trim5 to trim0 | input | Gain code, 32 nominal, 0.125% a code, static while enabled |
| vtemp | output | 5 mV/K × T, 0 V in power-down |

## Results

The npn array, the error amplifier's input pair with its load, the PTAT mirror and the gain string with R1 are drawn (see Layout below), and every row simulates them as extracted by Magic with capacitance only. The start-up, the second stage, the trim mux and the buffer are their schematics with estimated wire loads. Every figure below comes from the CI run of commit 8b11332 (`bash .ci/run` on a clean clone, whose `signoff run` of the macro took 1448 s on the 8-core machine, SIGNOFF OPEN). The macro simulates the npn array without its 224 leakage-balance units and the string with its capacitance lumped at its taps (Layout below). Open items are in signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Error after trim, no mismatch | ≤ 3.0 °C | 0.84 | 1.55 | 0.62 |
| Error before trim, no mismatch (reported) |  | 0.84 | 4.74 | 6.64 |
| Error after trim, worst of 20 mismatch samples | ≤ 3.0 °C | 1.59 | 2.27 | 0.99 |
| Signed error at 125 °C, mean ± 3σ of the 20 samples | within ±3.0 °C | 0.56 to 1.75 | 0.71 to 2.60 | −0.47 to 1.17 |
| Error after trim, heads ×0.9 / ×1.1, no mismatch | ≤ 3.0 °C | 1.38 / 0.63 | 1.94 / 1.01 | 0.70 / 0.80 |
| Code computed by the nominal chip, heads ×1 / ×0.9 / ×1.1 | 0 to 63 | 32 / 44 / 21 | 43 / 54 / 32 | 19 / 32 / 7 |
| Codes computed by the 20 mismatch samples | 0 to 63 | 18 to 52 | 28 to 63 | 5 to 39 |
| Power-up against DC point, nominal chip | ≤ 0.05 mV | 0.000207 | 0.000200 | 0.000198 |
| Wake-up | ≤ 50 µs, stretch ≤ 20 µs | 12.7 | 17.3 | 12.0 |
| Settling after a 10 µs supply ramp | ≤ 50 µs | 10.4 | 10.1 | 9.2 |
| Largest npn VCE | ≤ 1.2 V | 0.66 | 0.76 | 0.50 |
| Error amplifier open-loop gain | ≥ 75 dB | 115.7 | 114.2 | 116.7 |
| Buffer open-loop gain, vin 1.12 / 2.07 V | ≥ 75 dB | 111.1 / 119.0 | 107.5 / 117.4 | 108.8 / 116.9 |
| Core loop phase margin | ≥ 55° | 62.4 | 67.2 | 57.2 |
| Buffer phase margin, ADC load | ≥ 55° | 69.8 | 71.5 | 66.5 |
| Enabled supply current | ≤ 40 µA | 34.5 |  |  |
| Power-down current | ≤ 200 nA |  |  | 164.6 |
| VTEMP shift, 3.0 to 3.6 V | ≤ 2.5 mV | 0.082 | 0.099 | 0.112 |
| Trim code 0 / 63 against 32 | ≤ −3.95% / ≥ 3.83% | −4.00 / +3.88 | −4.00 / +3.87 | −4.00 / +3.88 |
| Trim step, largest and smallest | 0.115 to 0.135% | 0.1251, 0.1250 | 0.1250, 0.1249 | 0.1255, 0.1250 |
| dVBE/T of the npn array (reported) |  | 183.41 µV/K | 181.39 µV/K | 186.86 µV/K |
| Error amplifier offset sigma, 20 samples | ≤ 0.12 mV | 0.090 |  |  |
| Supply ramps 100 ns to 1 ms, error 40 µs after the ramp | ≤ 1.25 mV | 0.67 | 0.47 | 0.95 |
| Highest vtemp during those ramps | ≤ 2.2 V | 3.29, missed | 2.98, missed | 3.59, missed |
| Supply dip to 1.5 V, error 60 µs after the dip | ≤ 1.25 mV | 0.0024 | 0.0019 | 0.0026 |
| Supply step of 0.3 V, recovery to 1.25 mV (reported) |  | 14.2 µs | 16.7 µs | 9.9 µs |
| Output noise at the hold capacitor, .noise estimate (reported) |  | 611 µV | 528 µV | 723 µV |


The pb bias chain sinks through a Widlar stage, so the designed operating point is the only stable one on any supply ramp, and a wake assist in the start-up drives the error amplifier's first stage for a few microseconds after en (Design failures). R1's units are 11.50 µm long, so that the nominal chip computes codes 32, 43 and 19, in the middle of the range. The one row that fails is the highest vtemp during supply ramps of 10 µs and shorter, which overshoots for about 5 µs after the supply arrives, and it is pending. The stretch row on the error after trim misses at slow_cold (2.27 °C against 2.0 °C), because the simulated macro carries the unbalanced substrate leakage, about 1.1 °C at 125 °C. In the CI run of d81eb28, which simulated every row with the balance units (npn array and pair extracted, the other leaves as schematics), the worst of the 20 samples read 0.51, 0.87 and 1.16 °C at typical, slow_cold and fast_hot, apart from one fast_hot draw that computed code −8, was clamped at 0 and read 3.36 °C after trim, which fails the ±3.0 °C limit (pending row leakage_balance). The wake-up stretch row (20 µs) is met at every corner. A 0.3 V supply step with 50 ns edges disturbs vtemp by up to 1.08 V and for up to 16.7 µs (reported rows, datasheet). The 20 samples are not the earlier runs' draws, since the extracted mirror holds 85 devices where its schematic held 29 and the kit draws mismatch instance by instance. Two of them compute codes about 15 above the rest (52 at typical and 63 at slow_cold, which leaves no code to spare), and the model's trim yield stays short of 99.9% (pending row trim_yield).

The four drawn cells pass DRC and LVS and meet their own rows in their own configurations (same CI run, extracted, SIGNOFF PASS for each):

| Cell | Area | Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| ptat_npn_array | 163.2 × 148.2 µm | dVBE/T at 125 °C, 3.3 µA into each diode, balance units in | 184.5 to 188.3 µV/K | 186.40 | 186.42 | 186.39 |
| ptat_npn_array | | Fall of dVBE/T that the balance units give at 125 °C (reported) | | 0.520 µV/K | 0.520 µV/K | 0.520 µV/K |
| error_amp_pair | 226.3 × 184.1 µm | Input offset sigma with its load, 20 samples | ≤ 0.12 mV | 0.093 | 0.089 | 0.101 |
| ptat_mirror | 413.9 × 41.0 µm | Sigma of MP2's current against MP1's, 20 samples | ≤ 0.16% | 0.075 | 0.093 | 0.058 |
| ptat_mirror | | Sigma of MP3's current against MP1's, 20 samples | ≤ 0.14% | 0.082 | 0.103 | 0.063 |
| gain_string | 43.9 × 70.4 µm | Ratio of tap 32 to R1 against the schematic's | within ±0.05% | 0.000 | 0.000 | 0.000 |
| gain_string | | Ratio of tap 32 to R1 (reported) | | 27.263 | 27.168 | 27.213 |

The Verilog-A model (model/derating_thermometer.va, compiled by OpenVAF) takes its parameters at each corner from block simulations that the `model` bench runs on the macro through the sign-off's own netlists: ΔVBE and the tap-over-R1 ratio from DC temperature sweeps, the two offsets, the supply sensitivity, the enabled and power-down currents, and the wake time from the wake deck. It then runs the compiled model and the transistors over −40 to 125 °C at code 32 (same CI run, four drawn cells extracted):

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Model against transistors, as temperature. Model and transistors both leave out the balance units. The drawn array reads about 1.1 °C lower at 125 °C (by hand from the array's own rows, same CI run, extracted; Layout). | ≤ 0.3 °C | 0.016 | 0.025 | 0.020 |
| Average supply current, en pulsed at 1 kHz for the wake time plus an assumed 5 µs ADC sample (model, reported) | | 0.62 µA | 0.56 µA | 0.92 µA |
| Share of 10,000 parameter draws within ±3.0 °C after trim (model, reported) | | 100% | 99.44% | 99.56% |

Every draw that fails the trim yield clamps its code. The draws use the plan's 0.90% ΔVBE spread, an offset sigma of 0.109 mV (the offset row in the CI run of b9e2e46, npn array and pair extracted), a string-ratio spread of 0.39% from the offset bench's 20 samples in the CI run of 0c8c094 (npn array and pair extracted) and a buffer offset of 1 mV sigma, the error budget's allowance (a split of the 20 draws at slow_cold by mismatch group, scratch runs on the schematic with the npn array and pair extracted, moved the code by about 0.73 mV of buffer offset, Design failures). The draws are centred on the nominal chip and leave out the kit's mean shift of the string-to-R1 ratio in the mismatch samples (about 0.6%: mean code 26.1 against 32 over 300 samples at typical, `make mismatch300` on the circuit of commit eb482e4, schematic, doc/crossings.md), so the yield is overstated at fast_hot. The yield is short of 99.9% at slow_cold and fast_hot after three attempts (pending row trim_yield).

CI prints the time of each `signoff run`. In that run the macro's took 181.4 core-minutes of user and system time (10811 s user and 70 s system, 1448 s on 8 cores), against the plan's 150 core-minutes, and the whole of `.ci/run` about 31 minutes of wall time (its total CPU time was not recorded). Clean-clone runs of commits db339ee and 3f46589, on the same circuit, took 135.8 core-minutes (8097 s user and 53 s system, 1137 s) and 206.8 core-minutes (12334 s user and 75 s system, 1720 s), so runs of one circuit on this shared machine differ by more than the margin, and the item stays in signoff/pending. The first CI run with the drawn string (commit c92f65a) took 295 core-minutes, because every operating-point guess on an inner net of the string or the npn array costs ngspice a pass over that net's matrix row, and the guesses now leave those nets out (Design failures). With the balance units simulated (CI run of d81eb28) the macro's sign-off took 250 core-minutes. The largest open items are the leakage balance, the trim yield, the CPU budget, the vtemp overshoot on fast supply ramps and the trim range at two ss crossings (doc/crossings.md).

## Using it

You need the tools that this machine carries (ngspice, xschem, Magic, Netgen, OpenVAF, Python 3.11 or later with pip, the IHP SG13G2 PDK under PDK_ROOT) and the project's sign-off tool `signoff`, which the project needs but does not contain. The Python packages that the benches and tests import (pytest, numpy and klayout) are installed by `make typical` and `make test` with `python3 -m pip` where an import fails, so those two commands do the whole set-up (`make packages` does this step alone). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

Two commands do the set-up and the work:

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists and operating-point guesses, then runs the production trim on the macro at the typical corner: power-up, read at 27 °C and 3.3 V, code, verify, and VTEMP over −40 to 125 °C at 3.0, 3.3 and 3.6 V |
| `make test` | Builds the netlists and operating-point guesses, and runs the tests of the trim procedure, its ngspice runner, the loop-gain lines, the mismatch summary, the netlist filters, the benches written in Python, the generated files and the own layout rule check |

`make layout` draws the four cells into build/layout/, `make extracted` extracts them with `signoff extract` through each cell's own configuration and writes the netlists that the macro simulates for the npn array and the gain string, `make layout_rules` runs the project's own check of LU.b and the wide-line spacing rules on them (CI runs it), and `make layout_png` redraws their pictures in doc/.

The datasheet, doc/datasheet.md, is the user guide for integrating the macro. `make datasheet` reruns the trim with 20 samples and the wake, startup and loop benches at the three corners and redraws its plots in doc/ (scripts/datasheet_plots.py, about 25 minutes on 3 cores). It needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install.

Two longer runs are make targets outside CI. `make crossings` runs the shortest bench of each block at six crossings of process, supply, temperature and passives (crossings/derating_thermometer_crossings.toml), and `make mismatch300` runs the trim with 300 mismatch samples at typical and prints the worst error, the 3σ of the error after trim and of the signed error at 125 °C, and the share of clamped samples. Their results, with the commands that made them, are in doc/crossings.md: the 300 samples at typical (commit eb482e4) give a worst error of 1.87 °C after trim, 1.90 °C for the 3σ of the signed error at 125 °C, and no clamped code (codes 7 to 48), and four benches find no operating point at the ss, 3.0 V, 125 °C crossing.

`bash .ci/run` does what CI does: it installs the Python packages, builds everything, runs the tests and the own layout rule check, and runs `signoff run` on every configuration in signoff/.

## Layout

Four cells are drawn by short Magic Tcl scripts in layout/, each with its own configuration of kind analog (signoff/ptat_npn_array.toml, signoff/error_amp_pair.toml, signoff/ptat_mirror.toml, signoff/gain_string.toml) that checks DRC with the kit's KLayout deck, LVS, and its rows on the cell alone. The macro's configuration gives all four a layout key, so every row of the macro runs on their extracted netlists.

![npn array](doc/ptat_npn_array.png)

The npn array is a 24 × 22 grid of the kit's npn13G2 cell at a 6.3 × 6.71 µm pitch, 163.2 × 148.2 µm as drawn (layout/ptat_npn_array.tcl). The 288 active units fill the inner 18 × 16, and Q1's 32 units sit where (column + 3·row) mod 9 = 4, two a row, point-symmetric about the centre, so Q1 and Q2 share one centroid. Three rings of 240 units surround them. 224 of these are leakage-balance units with collector, base and emitter on va, which give va the same 256 collector-substrate junctions as vq2, so both diodes lose the same substrate leakage at 125 °C. The other 16 fill the 2 × 2 corners with every pin on vss. Each unit is wired alike: collector and base through a Metal1 and Metal2 bar, one via2 to its Metal3 strap, the emitter through two via2 to the vss strap, and a substrate tie on its right side. A balance unit's emitter joins its bar on Metal2 instead, and its bar goes to the va strap. Odd rows swap the va and vq2 straps, which keeps facing straps on one net. The three ring rows at the top and at the bottom carry only va and vss straps, and their va straps stop at the grid's edge so that they do not pass under the vq2 spine.

Magic's netlist holds the following, from `signoff extract signoff/ptat_npn_array.toml ptat_npn_array` on the extracted layout, with devices counted and capacitance summed net by net:

| Item | Extracted |
|---|---|
| Units on va (Q1) | 32 |
| Units on vq2 (Q2) | 256 |
| Balance units, collector, base and emitter on va | 224 |
| Dummies with every pin on vss | 16 |
| va to vss | 484 fF |
| vq2 to vss | 489 fF |
| va to vq2 | 39 fF |

The balance units' wiring adds about 308 fF to va, so va and vq2 now carry nearly the same wiring load. The 20 × 18 array of commit f09e248 read 176 fF on va and 472 fF on vq2 to vss, and 29 fF between them, by the same extraction.

The schematic holds the 512 units without the vss dummies (scripts/gen_npn_array.py). The netlists that the sign-off's LVS hands to netgen hold only the Q1 and Q2 units, although its report counts 512 devices, so the balance units are not compared by LVS (pending row balance_units_lvs) and are checked outside it. The netlist filter below fails unless Magic's netlist holds exactly 32 units on va, 256 on vq2 and 224 balance units, and a test reads every pin of the generated schematic.

The netlist that the macro simulates is Magic's, with the 16 vss dummies and the 224 balance units left out and selft=0 restored on every unit (scripts/npn_array_netlist.py, which keeps the balance units with `--keep-balance`), because the units' thermal nodes stop Newton at 125 °C. An npn13G2 that carries no current gets no Newton operating point from the VBIC model's usual start at each junction's critical voltage. Every deck of the macro therefore includes lines that mark such units off before the first analysis (`alter @q...qnpn13g2[off]=1`, written by scripts/gen_npn_off.py into build/nodeset/npn_off.spice), so that Newton starts them at zero junction bias, their true point. With the balance units kept, every bench of the macro converged this way at every corner, but the macro's `signoff run` then took 250 core-minutes against the plan's 150 and one fast_hot draw failed error_after_trim (CI run of d81eb28, Results), so the units stay out of the simulated macro, the file holds no lines, and the macro's rows carry the unbalanced substrate leakage (pending row leakage_balance, Design failures). The array's own configuration simulates Magic's netlist as it is, with ngspice's dynamic gmin stepping on, and shows the balance at 125 °C in a reported row. With the balance units dVBE/T reads 186.39 µV/K at fast_hot, and without them 186.91 µV/K, so they lower it by 0.52 µV/K (0.28%) at every corner (`signoff run signoff/ptat_npn_array.toml`, extracted, rows npn_array_dvbe_per_k and npn_array_balance_correction). By hand that is about 1.1 °C at 125 °C after a trim at 27 °C.

![error amplifier pair](doc/error_amp_pair.png)

The error amplifier pair is 226.3 × 184.1 µm. The PMOS pair sits in its own n-well with a vdd tie ring, in one row of 100 µm fingers. Each composite device is split into halves mirrored about the row centre, and side 1's and side 2's halves alternate so that every half meets the same neighbours as its partner, with dummies at both ends and n-well tie columns between every two-finger group. The NMOS load stacks sit in one row of 20 µm fingers in the order 1A 2A 2B 1B 1B 2B 2A 1A with end dummies, and the two rppd resistors are four 4 × 177 µm segments each, interleaved as dummy 1 2 2 1 1 2 2 1 dummy. The Metal3 tracks run the full row and are mirrored about tail. Magic's rules for this kit count every gate area in its poly capacitance as well, so each input reads about 0.9 pF, of which about 0.74 pF duplicates the model's own gate capacitance, and d1 reads 0.49 pF. Magic's netlist holds 53 devices: each 400u/10u device as four 100 µm parts and each upper device as two, each load device as four 20 µm parts, each resistor as four segments, and five PMOS, two NMOS and two rppd dummies, each with every pin on one rail. s1 and s2 read 171.5 and 171.6 fF, s1a and s2a 116.2 fF each, and o1 107 fF (signoff extract, devices counted and capacitance summed net by net).

![PTAT mirror](doc/ptat_mirror.png)

The PTAT mirror is 413.9 × 41.0 µm (layout/ptat_mirror.tcl). MP1, MP2 and MP3 each run as four 30u/10u devices of three fingers in series, so the lower row holds nine chains, each one finger of every series device of a branch on one diffusion from vdd to the branch's top node. The chains stand in the order 1 2 3 3 1 2 2 3 1 between two dummies, so the three branches share the row's centroid and every chain has the same orientation and neighbours 1 µm away. Thirteen Metal3 tracks run inside the 10 µm strips, and every strip drops onto its own net's track the same way. The three 25u/1u upper devices are split into 12.5 µm halves, ordered 1 2 3 3 2 1 between dummies. MP4, MPB and MP5 sit beside them in the same n-well, and MN1, MN2 and the degeneration RD in a p-tap ring below. RD is 12 straight rppd units of 1 × 54.75 µm in series, which give the 169.6 kΩ of the single 660 µm unit it replaced (ngspice at typical), with a dummy at each end. Magic's netlist holds 85 devices, and pg reads 561 fF against the 50 fF that the schematic estimated (signoff extract, capacitance summed net by net).

The mirror's own rows judge the sigma of MP2's and MP3's currents against MP1's over 20 mismatch samples, with va and vb at one npn VBE, top at 1.5 V and pg set so that MP1 carries the core's PTAT current. The limit is 1.2 times the schematic's largest sigma over the three corners, which keeps the mirror's share of the 125 °C error under 0.40 °C at 3σ. The extracted mirror reads 20 to 30% below the schematic (the CI run of 8b11332 against `signoff sim signoff/ptat_mirror.toml mirror_ratio --schematic --samples 20` at each corner), because the kit's mismatch model draws each extracted finger on its own (12 devices a branch against 4).

![Gain string](doc/gain_string.png)

The gain string is a 38 × 23 grid of rppd units at a 1.03 × 2.71 µm pitch, 43.9 × 70.4 µm as drawn (layout/gain_string.tcl). Every unit is its own 0.545 × 1.33 µm body between two contacted heads, and the string runs as a Metal1 serpentine of jumpers straight on the heads, nine rows down from the top, through a middle band of five rows column by column, and nine rows to the bottom. R1's four 0.545 × 11.50 µm units stand side by side in that band at the centre of the array and join head to head on Metal1, so R1's path carries no via between its ends. vb and vq2 leave upwards alike from R1's outer heads on Metal3, and the taps t0 to t63 leave downwards on their own Metal2 tracks. Dummy units with both ends on vss close every row and column, and a p+ ring on vss surrounds the array. Magic's netlist holds the 831 and 4 units and 149 dummies (signoff extract). The netlist that the macro simulates comes from scripts/gain_string_netlist.py, which leaves out the dummies, writes head_scale on the cell and rzspec = 35e-6·head_scale on every rppd, because Magic's netlist carries neither, and joins each resistor-body net to a head of its own resistor, because those nearly floating nets slowed each operating point about seventy times (scratch ngspice runs of the ratio deck on the extracted netlist, Design failures). It also lumps the string's capacitance to vss at the taps and at every 64 units below tap 0, with each coupling between string nodes grounded at both ends, because the couplings between rows of the serpentine slowed the macro's transients by half (the trim's power-up transient at typical, 152 s against 104 s, signoff sim on the extracted cells). The 48 kΩ sections between lump nodes settle in about a nanosecond. It fails unless it finds exactly 831 units of 0.545 × 1.33 µm and 4 of 0.545 × 11.50 µm, R1 as one chain from vb to vq2, and tap k exactly 768 + k units above vss. The series wiring, worked by hand from the drawn GDS with Magic's sheet and via figures, is 9.0 Ω in R1's path and 0.45 Ω a string unit, together about +0.03 °C at 125 °C (DR28 in the design review).

The string's own row compares the ratio of tap 32 to R1 on the extracted cell with the schematic at each corner. It reads 0.000% at every corner (CI run of 8b11332, extracted), because capacitance-only extraction keeps every unit as drawn, and one lost or shorted unit moves it by 0.125%. A planted fault shorts one string unit with metal, which LVS passes because it merges series resistors and does not compare resistor bodies, and the row catches it.

## Production trim bench

The trim bench runs the production trim of the specification on the macro, once for each corner, mismatch sample and head scale. Every run reads VTEMP at 27 °C and 3.3 V with code 32, computes and applies the code, verifies it at the trim point, steps once on a miss, and sweeps VTEMP over the 13 temperatures of the error grid at 3.0, 3.3 and 3.6 V. Each sweep is one ngspice run of eight DC analyses, which start at the nodeset's own point and step outwards by the grid spacing. The simulated chip has no read noise and sets noiseless, so the trim takes each reading from two reads of one ngspice result instead of averaging blocks of reads (Production trim in the datasheet). A nominal run at typical takes three ngspice runs, the power-up and two sweeps, and each head run two, the operating point and one sweep (signoff sim of the trim at typical with no samples, schematic).

The runs differ in how the chip wakes and in what they sweep, because no row reads the power-up or the error before trim of a mismatch sample or a head run:

| Run | Wake-up reading | Sweeps | Extra figure |
|---|---|---|---|
| Nominal chip, kit heads | Power-up transient from rest, settled to 0.05 mV over 20 µs | Trimmed code and code 32 | power_up_gap_mv, against the DC point of the code 32 sweep |
| Mismatch sample, or heads scaled by SIGNOFF_HEAD_SCALE | DC operating point at code 32 | Trimmed code | |

Every run prints code_computed, the code before clamping, and the saturated and unverified flags. A clamped sample is a failure of the design and keeps its error in the rows. SIGNOFF_HEAD_SCALE scales the contact heads (rzspec) of every rppd of R1 and the string through the head_scale parameter of gain_string, which defaults to 1 for every other deck.

On one thread a nominal run of the trim takes about 74 s and a mismatch sample or head run about 25 s, of which the sweep deck is about 22 s and the operating point 1.4 s (signoff sim of the trim at each corner with 2 samples, schematic). The trim decks guess only the 188 nets outside the string and the npn units, because each guessed net costs a search over every node in each Newton iteration that holds the guesses, and they use the KLU solver.

With nominal devices the trim range holds heads scaled by 0.9 and 1.1 against the sheet at every corner (row head_spread, at most 2.00 °C after trim, CI run of 0c8c094, with the npn array and pair extracted). In the same run the nominal chip computes code 48 at slow_cold and 59 with heads at 90%, and code 24 at fast_hot and 12 with heads at 110%, about 12 codes for each 10% of head resistance. The trim range therefore holds the heads from about 13% low to about 20% high with nominal devices. At fast_hot, mismatch alone with nominal heads can take a chip below code 0, and such a chip fails the trim (pending row leakage_balance).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols; xschem/symbols/ holds the MOS symbols that print junction areas |
| cells/ | The hand-written SPICE levels above the leaves, ptat_core and derating_thermometer |
| benches/ | ngspice decks of the sign-off benches and their fixtures |
| derating_trim/ | The production trim procedure and its ngspice runner |
| model/ | The Verilog-A model |
| derating_model/ | The model bench: characterisation, fit, comparison and trim yield |
| scripts/ | Generators of the npn array, the gain string, the trim mux, the loop-probe copies and the operating-point guesses, the mismatch summary, the netlist filters of the npn array and the gain string, the own layout rule check and the layout pictures |
| crossings/ | The configuration of the crossing runs, outside CI |
| signoff/ | The macro's configuration, the four drawn cells' configurations, the locked limits and the pending list |
| layout/ | Magic Tcl scripts of the drawn cells |
| doc/ | Datasheet with its plots (made by scripts/datasheet_plots.py), design review table, design failures, crossings and the pictures of the drawn cells (made by scripts/layout_png.py) |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |

The npn array, gain string and trim mux schematics are generated by scripts/gen_npn_array.py, scripts/gen_gain_string.py and scripts/gen_trim_mux.py, and benches/loop_probes.spice by scripts/gen_loop_probes.py from the SPICE levels. Each says so, and a test compares each with its generator's output. The other schematics were placed with labels on every pin and are edited as schematics.
