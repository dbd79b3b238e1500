# Derating thermometer

The derating thermometer is an analog temperature sensor macro on IHP SG13G2 for the derating loop of automotive power-stage controllers. It gives VTEMP = 5 mV/K × T, from about 1.17 V at −40 °C to 1.99 V at 125 °C, from a 3.0 to 3.6 V supply on sg13_hv MOS, and is trimmed once in production at 27 °C.

A 1:8 npn13G2 pair runs at equal currents, and a two-stage error amplifier holds its ΔVBE across R1. A PMOS mirror copies the PTAT current ΔVBE/R1 (2.5 µA at 27 °C) into a string of 831 identical rppd units, so the gain is a ratio of like resistors. A 64:1 transmission-gate mux picks the tap for the 6-bit trim code, and a unity-gain buffer drives the host ADC. The error amplifier and the buffer use composite cascode stages biased in weak and moderate inversion and sized by inversion coefficient (T. M. Waddel, "A Design Basis for Composite Cascode Stages Operating in the Subthreshold/Weak Inversion Regions", Chapters 4 and 7): a wide upper device at low IC over a narrower lower device with the same gate gives cascode gain with no cascode bias line.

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
