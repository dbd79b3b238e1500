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

Every figure below is a schematic simulation with estimated wire loads, from the CI run of commit 4ed151c (`bash .ci/run` on a clean clone, whose `signoff run` took 944 s on the shared 8-core machine). The run of commit 0d6a1e8, with the same circuit, gave the same figures. Nothing is drawn or extracted yet. Open items are in signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Error after trim, no mismatch | ≤ 3.0 °C | 0.97 | 1.65 | 0.46 |
| Error before trim, no mismatch (reported) | | 2.34 | 6.92 | 4.25 |
| Error after trim, worst of 20 mismatch samples | ≤ 3.0 °C | 1.79 | 2.21 | 0.99 |
| Signed error at 125 °C, mean ± 3σ of the 20 samples | within ±3.0 °C | 0.31 to 1.86 | 1.11 to 2.43 | −0.49 to 1.18 |
| Error after trim, heads ×0.9 / ×1.1, no mismatch | ≤ 3.0 °C | 1.47 / 0.53 | 2.00 / 1.15 | 0.82 / 0.59 |
| Code computed by the nominal chip, heads ×1 / ×0.9 / ×1.1 | 0 to 63 | 37 / 49 / 25 | 48 / 59 / 37 | 24 / 37 / 12 |
| Codes computed by the 20 mismatch samples | 0 to 63 | 13 to 49 | 24 to 59 | 1 to 37 |
| Power-up against DC point, nominal chip | ≤ 0.05 mV | 0.000002 | 0.000045 | 0.000031 |
| Wake-up | ≤ 50 µs | 33.0 | 47.8 | 23.4 |
| Settling after a 10 µs supply ramp | ≤ 50 µs | 9.2 | 12.3 | 10.5 |
| Largest npn VCE | ≤ 1.2 V | 0.64 | 0.75 | 0.49 |
| Error amplifier open-loop gain | ≥ 75 dB | 115.7 | 114.2 | 116.7 |
| Buffer open-loop gain, vin 1.12 / 2.07 V | ≥ 75 dB | 111.1 / 119.0 | 107.6 / 117.4 | 108.8 / 116.9 |
| Core loop phase margin | ≥ 55° | 61.8 | 66.9 | 57.0 |
| Buffer phase margin, ADC load | ≥ 55° | 69.5 | 70.3 | 66.9 |
| Enabled supply current | ≤ 40 µA | 34.4 | | |
| Power-down current | ≤ 200 nA | | | 162.7 |
| VTEMP shift, 3.0 to 3.6 V | ≤ 2.5 mV | 0.087 | 0.104 | 0.095 |
| Trim code 0 / 63 against 32 | ≤ −3.95% / ≥ 3.83% | −4.00 / +3.88 | −4.00 / +3.87 | −4.00 / +3.88 |
| Trim step, largest and smallest | 0.115 to 0.135% | 0.1251, 0.1250 | 0.1251, 0.1250 | 0.1252, 0.1247 |
| dVBE/T of the npn array (reported) | | 183.41 µV/K | 181.39 µV/K | 186.87 µV/K |
| Error amplifier offset sigma, 20 samples | ≤ 0.12 mV | 0.103 | | |

The stretch rows miss: the worst error after trim is 2.21 °C at slow_cold against 2.0 °C, and wake-up is 47.8 µs against 20 µs (same run, schematic).

The whole of `.ci/run` in the run of 4ed151c took 87.7 core-minutes of user and system time (5233 s user and 27 s system, 17.5 minutes on 8 cores shared with other runs), within the plan's 150 core-minutes for `signoff run` alone. The largest open items are the drawn cells, the Verilog-A model, the leakage-balance units, which ngspice cannot bring to an operating point at 125 °C (Design failures), and four benches that find no operating point at the ss, 3.0 V, 125 °C crossing (doc/crossings.md).

## Using it

You need the tools that this machine carries (ngspice, xschem, the IHP SG13G2 PDK under PDK_ROOT) and the project's sign-off tool `signoff`, which the project needs but does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

Two commands do the set-up and the work:

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists and operating-point guesses, then runs the production trim on the macro at the typical corner: power-up, read at 27 °C and 3.3 V, code, verify, and VTEMP over −40 to 125 °C at 3.0, 3.3 and 3.6 V |
| `make test` | Builds the netlists and operating-point guesses, and runs the tests of the trim procedure, its ngspice runner, the loop-gain lines, the mismatch summary, the generated files and the own layout rule check |

Two longer runs are make targets outside CI. `make crossings` runs the shortest bench of each block at six crossings of process, supply, temperature and passives (crossings/derating_thermometer_crossings.toml), and `make mismatch300` runs the trim with 300 mismatch samples at typical and prints the worst error, the 3σ of the error after trim and of the signed error at 125 °C, and the share of clamped samples. Their results, with the commands that made them, are in doc/crossings.md: the 300 samples at typical give a worst error of 1.81 °C after trim and no clamped code, and four benches find no operating point at the ss, 3.0 V, 125 °C crossing.

`bash .ci/run` does what CI does: it installs the Python packages, builds everything, runs the tests and runs `signoff run` on every configuration in signoff/.

## Production trim bench

The trim bench runs the production trim of the specification on the macro, once for each corner, mismatch sample and head scale. Every run reads VTEMP at 27 °C and 3.3 V with code 32, computes and applies the code, verifies it at the trim point, steps once on a miss, and sweeps VTEMP over the 13 temperatures of the error grid at 3.0, 3.3 and 3.6 V. Each sweep is one ngspice run of eight DC analyses, which start at the nodeset's own point and step outwards by the grid spacing.

The runs differ in how the chip wakes and in what they sweep, because no row reads the power-up or the error before trim of a mismatch sample or a head run:

| Run | Wake-up reading | Sweeps | Extra figure |
|---|---|---|---|
| Nominal chip, kit heads | Power-up transient from rest, settled to 0.05 mV over 20 µs | Trimmed code and code 32 | power_up_gap_mv, against the DC point of the code 32 sweep |
| Mismatch sample, or heads scaled by SIGNOFF_HEAD_SCALE | DC operating point at code 32 | Trimmed code | |

Every run prints code_computed, the code before clamping, and the saturated and unverified flags. A clamped sample is a failure of the design and keeps its error in the rows. SIGNOFF_HEAD_SCALE scales the contact heads (rzspec) of every rppd of R1 and the string through the head_scale parameter of gain_string, which defaults to 1 for every other deck.

On one thread a nominal run of the trim takes about 74 s and a mismatch sample or head run about 25 s, of which the sweep deck is about 22 s and the operating point 1.4 s (signoff sim of the trim at each corner with 2 samples, schematic). The trim decks guess only the 188 nets outside the string and the npn units, because each guessed net costs a search over every node in each Newton iteration that holds the guesses, and they use the KLU solver.

With nominal devices the trim range holds heads scaled by 0.9 and 1.1 against the sheet at every corner (row head_spread, at most 2.00 °C after trim, CI run of 4ed151c, schematic). In the same run the nominal chip computes code 48 at slow_cold and 59 with heads at 90%, and code 24 at fast_hot and 12 with heads at 110%, about 12 codes for each 10% of head resistance. The trim range therefore holds the heads from about 13% low to about 20% high with nominal devices. A chip whose heads are 10% off and whose npn draw is 2σ as well can clamp, which the specification's ±4% trim range cannot hold.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols; xschem/symbols/ holds the MOS symbols that print junction areas |
| cells/ | The hand-written SPICE levels above the leaves, ptat_core and derating_thermometer |
| benches/ | ngspice decks of the sign-off benches and their fixtures |
| derating_trim/ | The production trim procedure and its ngspice runner |
| scripts/ | Generators of the npn array, the gain string, the trim mux, the loop-probe copies and the operating-point guesses, and the mismatch summary |
| crossings/ | The configuration of the crossing runs, outside CI |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review table and design failures |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |

The npn array, gain string and trim mux schematics are generated by scripts/gen_npn_array.py, scripts/gen_gain_string.py and scripts/gen_trim_mux.py, and benches/loop_probes.spice by scripts/gen_loop_probes.py from the SPICE levels. Each says so, and a test compares each with its generator's output. The other schematics were placed with labels on every pin and are edited as schematics.
