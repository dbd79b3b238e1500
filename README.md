# Derating thermometer

The derating thermometer is an analog temperature sensor macro on IHP SG13G2 for the derating loop of automotive power-stage controllers. It gives VTEMP = 5 mV/K × T, from about 1.17 V at −40 °C to 1.99 V at 125 °C, from a 3.0 to 3.6 V supply on sg13_hv MOS, and is trimmed once in production at 27 °C.

A 1:8 npn13G2 pair, 32 unit instances against 256, runs at equal currents, and a two-stage error amplifier holds its ΔVBE across R1. A PMOS mirror copies the PTAT current ΔVBE/R1 (2.5 µA at 27 °C) into a string of 831 identical rppd units, so the gain is a ratio of like resistors. A 64:1 transmission-gate mux picks the tap for the 6-bit trim code, and a unity-gain buffer drives the host ADC. The error amplifier and the buffer use composite cascode stages biased in weak and moderate inversion and sized by inversion coefficient (T. M. Waddel, "A Design Basis for Composite Cascode Stages Operating in the Subthreshold/Weak Inversion Regions", Chapters 4 and 7): a wide upper device at low IC over a narrower lower device with the same gate gives cascode gain with no cascode bias line.

```
 vdd ──┬──────────────┬───────────────┬──────────────────────┐
       │ MP1          │ MP2           │ MP3                  │
       │  PMOS mirror, gate pg                               │
  start-up ──► pg ◄──── error amp ◄── (+) vb, (−) va        │
       va             vb                               gain string, 831 units
       │              R1                               taps t0..t63 at 768..831 units
       Q1 (1 unit)    Q2 (8 units)                           │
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

Every figure below is a schematic simulation with estimated wire loads, from the CI run of `signoff run` on this commit's sources (about 25 minutes of sign-off on 8 cores; one trim run takes 122 to 141 s on one thread). Nothing is drawn or extracted yet. Open rows are in signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Error after trim, no mismatch | ≤ 3.0 °C | 0.30 | 0.37 | 0.54 |
| Error before trim, no mismatch (reported) | | 0.30 | 5.06 | 5.55 |
| Error after trim, 20 mismatch samples | ≤ 3.0 °C | up to 20.3, open | open | open |
| Wake-up | ≤ 50 µs | 37.8 | 52.3, open | 28.0 |
| Settling after a 10 µs supply ramp | ≤ 50 µs | 12.4 | 10.6 | 12.0 |
| Largest npn VCE | ≤ 1.2 V | 0.72 | 0.81 | 0.61 |
| Error amplifier open-loop gain | ≥ 75 dB | 110.5 | 108.8 | 111.2 |
| Buffer open-loop gain, vin 1.12 / 2.07 V | ≥ 75 dB | 111.5 / 119.0 | 107.5 / 117.4 | 108.8 / 116.9 |
| Core loop phase margin | ≥ 55° | 70.6 | no figure, open | 67.0 |
| Buffer phase margin, ADC load | ≥ 55° | 69.6 | no figure, open | 66.9 |
| Enabled supply current | ≤ 40 µA | 27.0 | | |
| Power-down current | ≤ 200 nA | | | 155 |
| VTEMP shift, 3.0 to 3.6 V | ≤ 2.5 mV | 0.033 | 0.075 | 0.212 |
| Trim code 0 / 63 against 32 | ≤ −3.95% / ≥ 3.83% | −4.00 / +3.87 | no figure, open | −4.00 / +3.87 |
| Trim step, largest and smallest | 0.115 to 0.135% | 0.125 | no figure, open | 0.125 |
| dVBE/T of the npn pair (reported) | | 183.6 µV/K | 182.1 µV/K | 186.6 µV/K |
| Error amplifier offset sigma, 20 samples | ≤ 0.15 mV | 0.27, open | | |

The largest open finding is the untrimmed gain spread under mismatch: the kit models each npn13G2's area with a 10% sigma, which spreads the gain by about 5% sigma against a trim range of 4%.

## Using it

You need the tools that this machine carries (ngspice, xschem, the IHP SG13G2 PDK under PDK_ROOT) and the project's sign-off tool `signoff`, which the project needs but does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

Two commands do the set-up and the work:

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists and operating-point guesses, then runs the production trim on the macro at the typical corner: power-up, read at 27 °C and 3.3 V, code, verify, and VTEMP over −40 to 125 °C at 3.0, 3.3 and 3.6 V |
| `make test` | Builds the netlists and runs the tests of the trim procedure, its ngspice runner and the loop-gain lines |

`bash .ci/run` does what CI does: it installs the Python packages, builds everything, runs the tests and runs `signoff run` on every configuration in signoff/.

## Production trim bench

The trim bench runs the production trim of the specification on the macro, once for each corner, mismatch sample and head scale. Every run reads VTEMP at 27 °C and 3.3 V with code 32, computes and applies the code, verifies it at the trim point, steps once on a miss, and sweeps VTEMP over the 13 temperatures of the error grid at 3.0, 3.3 and 3.6 V. Each sweep is one ngspice run of eight DC analyses, which start at the nodeset's own point and step outwards by the grid spacing.

The runs differ in how the chip wakes and in what they sweep, because no row reads the power-up or the error before trim of a mismatch sample or a head run:

| Run | Wake-up reading | Sweeps | Extra figure |
|---|---|---|---|
| Nominal chip, kit heads | Power-up transient from rest, settled to 0.05 mV over 20 µs | Trimmed code and code 32 | power_up_gap_mv, against the DC point of the code 32 sweep |
| Mismatch sample, or heads scaled by SIGNOFF_HEAD_SCALE | DC operating point at code 32 | Trimmed code | |

Every run prints code_computed, the code before clamping, and the saturated and unverified flags. A clamped sample is a failure of the design and keeps its error in the rows. SIGNOFF_HEAD_SCALE scales the contact heads (rzspec) of every rppd of R1 and the string through the head_scale parameter of gain_string, which defaults to 1 for every other deck.

On one thread at typical a power-up transient of 100 µs takes about 34 s, a DC operating point 6 s and a sweep at one code about 54 s (schematic, 288-unit array, timed on a shared machine). The whole signoff run took 2258 s on 8 cores and 211 core-minutes of user time, most of it in the trim bench's 72 runs, which is over the plan's 150 core-minutes and is listed in signoff/pending.

With nominal devices the trim range holds heads scaled by 0.9 and 1.1 against the sheet at every corner (row head_spread, 0.63 to 1.96 °C after trim). The typical chip computes code 30 and the nominal slow_cold chip code 41, so heads 10% low at slow_cold, which move the untrimmed gain by about −2.7%, still leave about 20 codes of range.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols; xschem/symbols/ holds the MOS symbols that print junction areas |
| cells/ | The hand-written SPICE levels above the leaves, ptat_core and derating_thermometer |
| benches/ | ngspice decks of the sign-off benches and their fixtures |
| derating_trim/ | The production trim procedure and its ngspice runner |
| scripts/ | Generators of the gain string, the trim mux and the operating-point guesses |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review table and design failures |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |

The gain string and the trim mux schematics are generated by scripts/gen_gain_string.py and scripts/gen_trim_mux.py and say so. The other schematics were placed with labels on every pin and are edited as schematics.
