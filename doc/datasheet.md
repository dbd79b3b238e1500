# Derating thermometer datasheet

The derating thermometer is an analog temperature sensor macro on IHP SG13G2 for the derating loop of automotive power-stage controllers. Its output VTEMP is 5 mV/K times the absolute temperature, about 1.17 V at −40 °C and 1.99 V at 125 °C, and a chip that passes the production trim at 27 °C stays within ±3 °C from −40 to 125 °C on a 3.0 to 3.6 V supply. It wakes from enable in under 50 µs, so you can switch it off between readings. The MOS devices are sg13_hv, the sensing devices npn13G2 and the resistors rppd.

## Block diagram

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

A 1:8 npn13G2 pair (32 unit instances against 256) runs at equal currents, and a two-stage error amplifier holds its ΔVBE across R1. A PMOS mirror copies the PTAT current into a string of 831 identical rppd units, so the gain is a ratio of like resistors. The short string units and the long R1 units have different shares of contact-head resistance, and the ratio falls with temperature by just enough to cancel the curvature of the npn13G2 ΔVBE. A 64:1 transmission-gate mux selects the tap for the 6-bit trim code, and a unity-gain buffer drives the host ADC. A start-up circuit pulls pg low until the core carries current, on the supply ramp and on every enable. The error amplifier and the buffer use composite cascode stages in weak and moderate inversion, which give cascode gain without a cascode bias line.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| en | input | Enable, active high, vdd-level CMOS |
| pd | input | Power-down, active high, overrides en |
| trim5 to trim0 | input | Gain code, 0 to 63, nominal 32, one code is 0.125% of gain, static while enabled |
| vtemp | output | 5 mV/K × T, 0 V in power-down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | −40 | 27 | 125 | °C |
| en, pd and trim high level | | vdd | | V |
| en, pd and trim low level | | 0 | | V |

Every testbench loads vtemp with the host ADC's input, an sg13_hv NMOS sampling switch (2 µm / 0.45 µm) held closed and a 2 pF cap_cmim behind it. The supply has 2 Ω of source resistance and every digital pin is driven through 1 kΩ. The figures below hold for that load and those sources.

The corners of the figures are these:

| Corner | MOS | vdd | Temperature | res, cap and hbt |
|---|---|---|---|---|
| typical | tt | 3.3 V | 27 °C | typical |
| slow_cold | ss | 3.0 V | −40 °C | wcs |
| fast_hot | ff | 3.6 V | 125 °C | bcs |

The trim rows sweep every chip over the 13 temperatures from −40 to 125 °C and over 3.0, 3.3 and 3.6 V at each corner's process, so a corner there names the process and passives.

## Electrical characteristics

Every figure below comes from one of these runs:

| Run | What was run |
|---|---|
| CI | The CI run of commit 8b11332, `signoff run signoff/derating_thermometer.toml` (its spec/table.md and spec/values.csv), with the mirror and the string drawn and the array's balance units left out of the simulated macro |
| CI 86d6ffc | The CI run of commit 86d6ffc, on the circuit of CI with the mirror and the string as schematics |
| CI b9e2e46 | The CI run of commit b9e2e46, on the circuit of CI 86d6ffc with R1 units of 11.57 µm |
| CI old | The CI run of commit 0c8c094, on the circuit before the Widlar bias chain and the wake assist |
| CI cell | The CI run of commit 8b11332, `signoff run` of signoff/ptat_npn_array.toml, signoff/error_amp_pair.toml, signoff/ptat_mirror.toml and signoff/gain_string.toml |
| DS | `make datasheet` on the circuit of commit 0c8c094, before the Widlar bias chain and the wake assist, which gave the same figures as CI old for every row that both runs hold |

The source column says which netlist made the figure. "Cells extracted" is the macro with the npn array, the error-amplifier pair, the mirror and the gain string simulated from their extracted layouts (capacitance only) and the other four leaves from their schematics with estimated wire loads. In the runs before CI the mirror and the string were schematics too. The CI run's own table calls these rows schematic, and its netlists folder holds the extracted netlists. "Extracted layout" is a drawn cell simulated alone from its extraction.

| Parameter | Conditions | Limit | typical | slow_cold | fast_hot | Unit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Error after trim, nominal chip | −40 to 125 °C, 3.0 to 3.6 V | ≤ 3.0 | 0.84 | 1.55 | 0.62 | °C | met | cells extracted | CI |
| Error after trim, worst of 20 mismatch samples | −40 to 125 °C, 3.0 to 3.6 V | ≤ 3.0, stretch ≤ 2.0 | 1.59 | 2.27 | 0.99 | °C | met, stretch missed at slow_cold | cells extracted | CI |
| Signed error after trim, mean ± 3σ of the 20 samples | 125 °C, 3.3 V | −3.0 to 3.0 | 0.56 to 1.75 | 0.71 to 2.60 | −0.47 to 1.17 | °C | met | cells extracted | CI |
| Error after trim, rppd heads ×0.9 / ×1.1, nominal devices | −40 to 125 °C, 3.0 to 3.6 V | ≤ 3.0 | 1.38 / 0.63 | 1.94 / 1.01 | 0.70 / 0.80 | °C | met | cells extracted | CI |
| Error before trim, code 32, nominal chip | −40 to 125 °C, 3.0 to 3.6 V | reported | 0.84 | 4.74 | 6.64 | °C | reported | cells extracted | CI |
| Code computed by the nominal chip, heads ×1 / ×0.9 / ×1.1 | 27 °C, 3.3 V | 0 to 63 | 32 / 44 / 21 | 43 / 54 / 32 | 19 / 32 / 7 | code | met | cells extracted | CI |
| Codes computed by the 20 mismatch samples | 27 °C, 3.3 V | 0 to 63 | 18 to 52 | 28 to 63 | 5 to 39 | code | met | cells extracted | CI |
| Settled power-up against the DC point, code 32 | 27 °C, 3.3 V | ≤ 0.05 | 0.000207 | 0.000200 | 0.000198 | mV | met | cells extracted | CI |
| Wake-up, en to within 1.25 mV of final | code 32 | ≤ 50, stretch ≤ 20 | 12.7 | 17.3 | 12.0 | µs | met, stretch met | cells extracted | CI |
| Settling after a 10 µs supply ramp, to 1.25 mV | code 32 | ≤ 50 | 10.4 | 10.1 | 9.2 | µs | met | cells extracted | CI |
| Largest npn VCE, supply ramp and en and pd steps included | | ≤ 1.2 | 0.66 | 0.76 | 0.50 | V | met | cells extracted | CI |
| VTEMP in power-down, en low or pd high | startup testbench | < 10 | 0.0050 | 0.0025 | 0.0025 | mV | met | cells extracted | CI b9e2e46 |
| Error amplifier open-loop gain | | ≥ 75 | 115.7 | 114.2 | 116.7 | dB | met | cells extracted | CI |
| Buffer open-loop gain, input at 1.12 / 2.07 V | | ≥ 75 | 111.1 / 119.0 | 107.5 / 117.4 | 108.8 / 116.9 | dB | met | cells extracted | CI |
| Core loop phase margin | loop cut at pg | ≥ 55 | 62.4 | 67.2 | 57.2 | ° | met | cells extracted | CI |
| Core loop crossover | loop cut at pg | reported | 155 | 140 | 163 | kHz | reported | cells extracted | DS |
| Buffer phase margin | ADC load, switch closed | ≥ 55 | 69.8 | 71.5 | 66.5 | ° | met | cells extracted | CI |
| Buffer loop crossover | ADC load, switch closed | reported | 847 | 655 | 1029 | kHz | reported | cells extracted | DS |
| Enabled supply current | code 32 | ≤ 40 at typical | 34.5 |   |   | µA | met | cells extracted | CI |
| Power-down current, worse of en low and pd high | | ≤ 200 at fast_hot |   |   | 164.6 | nA | met | cells extracted | CI |
| VTEMP shift, supply 3.0 to 3.6 V | code 32 | ≤ 2.5 | 0.082 | 0.099 | 0.112 | mV | met | cells extracted | CI |
| Error after supply ramps of 100 ns to 1 ms, en tied to vdd | 40 µs after the ramp, against the DC point | ≤ 1.25 | 0.67 | 0.47 | 0.95 | mV | met | cells extracted | CI |
| Highest vtemp during those ramps | 100 ns to 10 µs / 100 µs and 1 ms | ≤ 2.2 | 3.29 / 1.66 | 2.98 / 1.41 | 3.59 / 2.05 | V | missed, pending | cells extracted | CI |
| Error after a dip to 1.5 V for 10 µs while enabled | 60 µs after the dip, against the DC point | ≤ 1.25 | 0.0024 | 0.0019 | 0.0026 | mV | met | cells extracted | CI |
| Recovery after a 0.3 V supply step, 50 ns edges | to within 1.25 mV | reported | 14.2 | 16.7 | 9.9 | µs | reported | cells extracted | CI |
| Largest vtemp excursion of that step | | reported | 1006 | 610 | 1077 | mV | reported | cells extracted | CI |
| Gain at code 0 / 63 against code 32 | | ≤ −3.95 / ≥ 3.83 | −4.00 / +3.88 | −4.00 / +3.87 | −4.00 / +3.88 | % | met | cells extracted | CI |
| Gain step between adjacent codes, largest / smallest | | ≤ 0.135 / ≥ 0.115 | 0.1251 / 0.1250 | 0.1250 / 0.1249 | 0.1255 / 0.1250 | % | met | cells extracted | CI |
| Error amplifier input offset, sigma of 20 samples | in the macro | ≤ 0.12 | 0.090 |   |   | mV | met | cells extracted | CI |
| Pair input offset, sigma of 20 samples | pair and load alone | ≤ 0.12 | 0.093 | 0.089 | 0.101 | mV | met | extracted layout | CI cell |
| ΔVBE/T of the npn array in the macro | corner temperature | reported | 183.41 | 181.39 | 186.86 | µV/K | reported | cells extracted | CI |
| ΔVBE/T of the npn array alone with its balance units, 3.3 µA into each diode | 125 °C | 184.5 to 188.3 | 186.40 | 186.42 | 186.39 | µV/K | met | extracted layout | CI cell |
| Fall of that ΔVBE/T that the balance units give | 125 °C | reported | 0.520 | 0.520 | 0.520 | µV/K | reported | extracted layout | CI cell |
| Sigma of MP2's current against MP1's, mirror alone | 20 samples, MP1 at the PTAT current | ≤ 0.16 | 0.075 | 0.093 | 0.058 | % | met | extracted layout | CI cell |
| Sigma of MP3's current against MP1's, mirror alone | 20 samples, MP1 at the PTAT current | ≤ 0.14 | 0.082 | 0.103 | 0.063 | % | met | extracted layout | CI cell |
| Ratio of tap 32 to R1, string alone, against the schematic | 2.5 µA in each | ±0.05 | 0.000 | 0.000 | 0.000 | % | met | extracted layout | CI cell |
| Ratio of tap 32 to R1, string alone | 2.5 µA in each | reported | 27.263 | 27.168 | 27.213 | | reported | extracted layout | CI cell |

The Verilog-A model (model/derating_thermometer.va) takes its parameters at each corner from block simulations of the macro, made by the model bench in the same run, and is compared with the transistors over −40 to 125 °C at code 32:

| Parameter | Conditions | Limit | typical | slow_cold | fast_hot | Unit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Model VTEMP against the transistors, as temperature | −40 to 125 °C, code 32, corner supply. Model and transistors both leave out the balance units. The drawn array reads about 1.1 °C lower at 125 °C (by hand from the array's balance row, CI cell, extracted layout). | ≤ 0.3 | 0.016 | 0.025 | 0.020 | °C | met | model against cells extracted | CI |
| Average supply current, en pulsed at 1 kHz for the wake time plus an assumed 5 µs ADC sample | | reported | 0.62 | 0.56 | 0.92 | µA | reported | model | CI |
| Share of 10,000 parameter draws within ±3.0 °C after the production trim | 3.0, 3.3 and 3.6 V | reported | 100 | 99.44 | 99.56 | % | reported | model | CI |

Every draw that fails the trim yield clamps its code. The draws use a ΔVBE spread of 0.90% (the kit's npn area mismatch over 32 and 256 units), an error-amplifier offset sigma of 0.109 mV (the offset row in the CI run of b9e2e46, cells extracted), a string-ratio spread of 0.39% from the offset bench's 20 samples (CI run of 0c8c094, cells extracted), and a buffer offset of 1 mV sigma, which is the error budget's allowance and not a measured figure. The draws are centred on the nominal chip and leave out the kit's mean shift of the string-to-R1 ratio in the mismatch samples (about 0.6%, Head-resistance tolerance), so the yield is overstated at fast_hot.

When a later run refreshes the figures, take the macro rows from its spec/values.csv, the cell rows from the cells' own runs and the curves from `make datasheet`, and change the Run column and the table of runs with them.

### Curves

VTEMP of the 20 mismatch samples after trim, at 3.3 V and each corner (DS, cells extracted):

![VTEMP against temperature](datasheet_vtemp.png)

Error after trim of the same samples at 3.0, 3.3 and 3.6 V. The error is largest at 125 °C (DS, cells extracted):

![Error after trim against temperature](datasheet_error.png)

Wake-up from en at each corner, and the distance from the final value against the 1.25 mV band (DS, cells extracted):

![Wake-up transient](datasheet_wake.png)

Start-up on a 10 µs supply ramp, followed by pd high, en low with pd high, en high with pd still high and a 0.5 µs en pulse (DS, cells extracted):

![Start-up transient](datasheet_startup.png)

Loop gain and phase of the core loop and of the buffer with the ADC load. The phase is shown against its value at 1 mHz, so the margin is its distance from −180° at the crossover (DS, cells extracted):

![Loop gain and phase](datasheet_loops.png)

## Production trim

The trim sets the gain once, at 27 °C and 3.3 V, from the mean of many reads. It uses these constants:

| Name | Value |
|---|---|
| Target at 27 °C (5 mV/K × 300.15 K) | 1.50075 V |
| Tap of code c | 768 + c units, code 32 at 800 |
| Block of reads | 128 reads, at least 10 µs apart |
| Settling tolerance between the means of two successive blocks | 0.44 mV |
| Largest read noise, from successive differences | 1.0 mV rms |
| Largest number of reads for one reading | 1024 |
| Verify window, half a step plus 3σ of the averaged read | ±1.084 mV |

The settling tolerance is 0.05 mV plus four standard errors of the difference between two block means at 0.78 mV rms. The verify window is wider than half a step because a chip whose code sits near the edge would otherwise be stepped, and then left unverified, by the noise of the averaged read alone.

The steps are:

1. Power the chip at 27 °C and 3.3 V with code 32 (trim5 high, the rest low), en high and pd low.
2. Read VTEMP in blocks of 128 until the means of two successive blocks agree within 0.44 mV, and take the mean of those 256 reads as V_read. The chip fails the trim if the reads of those blocks carry more than 1.0 mV rms, or if no two blocks agree within 1024 reads.
3. Compute code = round(800 × 1.50075 V / V_read − 768) and clamp it to 0 to 63. A clamped code marks the chip as saturated.
4. Apply the code and read again as in step 2.
5. If the reading is more than 1.084 mV from 1.50075 V, step the code once, up if the reading is low and down if it is high, and read again. A step that would leave 0 to 63 marks the chip as saturated.
6. If the reading is still outside the window, mark the chip as unverified. A saturated or unverified chip fails the trim.

At fast_hot some chips compute a code below 0, are marked saturated and fail the trim.

For example, the nominal chip at typical reads 1.5002 V at code 32, which gives code 32 (CI run, cells extracted).

The read noise left in the trimmed gain is the output noise of one read divided by √256, and it grows by 398.15 / 300.15 from 27 °C to 125 °C, as any gain error does. The 1.0 mV limit of step 2 is the noise at which 3σ at 125 °C reaches 0.05 °C.

| Line of the error budget | typical | slow_cold | fast_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Output noise of one read, estimate from .noise | 663 | 575 | 782 | µV rms | cells extracted | CI |
| Read noise after trim, 3σ at 27 °C (3 × noise / √256 / 5 mV/K) | 0.025 | 0.022 | 0.029 | °C | cells extracted | CI |
| Read noise after trim, 3σ at 125 °C (the line above × 398.15 / 300.15) | 0.033 | 0.029 | 0.039 | °C | cells extracted | CI |

The procedure is in derating_trim/procedure.py. A tester wraps its instruments in a subclass of `Chip` with `set_code(code)`, `power_up(temp_c, vdd_v)` and `read(temp_c, vdd_v)`. `code_for(v_read)` gives the code before clamping, `settled_read(chip, temp_c, vdd_v)` averages reads as in step 2 and raises `NotSettledError`, or `NoisyReadError` for a chip over the noise limit, and `verify_window_v(chip)` gives the window of step 5. `trim(chip)` runs every step above and returns the read, the computed and final code and the saturated and unverified flags, but it then also reads the chip over the 13 temperatures and three supplies of the error grid through `read_grid`. That sweep is a characterisation step for the simulator, so a tester at one temperature must run steps 1 to 6 through `code_for`, `settled_read` and `verify_window_v` itself.

A simulated chip has no read noise, so the trim bench and the model's trim yield set `noiseless` on their chips. A noiseless chip is read until two successive reads agree within 0.05 mV, with at most 200 reads, and verified within ±0.988 mV, half a step plus that tolerance.

The trim pins must not change while en is high, except during the trim. Keep the code in the host's storage and apply it before you assert en.

## Power-down and duty-cycling

| en | pd | State | vtemp |
|---|---|---|---|
| high | low | on | 5 mV/K × T |
| low | low | off | pulled to vss |
| low or high | high | off | pulled to vss |

In both off states every bias is clamped and the start-up is held off. A reading near 0 V lies outside the valid range of about 1.1 to 2.1 V, so the host can tell a sensor that is off from a temperature. The supply current in power-down is at most 164.6 nA at fast_hot against the 200 nA limit, and 34.5 µA when enabled at typical (CI, cells extracted).

To duty-cycle the sensor, assert en (with pd low), wait 20 µs, sample vtemp and release en. The slowest wake-up is 17.3 µs at slow_cold (12.7 µs at typical, 12.0 µs at fast_hot), and the first reading after that time is within 1.25 mV (0.25 °C) of the settled value (CI, cells extracted). A wake assist in the start-up drives the error amplifier's first stage for a few microseconds after en rises and then stops: 6.6, 8.7 and 4.4 µs after en at typical, slow_cold and fast_hot (wake testbench, CI b9e2e46, cells extracted). It draws nothing once settled and nothing in either off state, and en low or pd high re-arms it within about 22 ns, so a 0.2 µs en pulse or pd raised during the assist returns within 1.25 mV (startup testbench, CI b9e2e46, cells extracted). The model gives an average supply current of 0.56 to 0.92 µA over the corners for en pulsed at 1 kHz for the wake time plus a 5 µs sample (CI, model).

## Supply disturbances

The macro starts on any supply ramp with en tied to vdd. Ramps of 100 ns, 1 µs, 10 µs, 100 µs and 1 ms end in the designed state at every corner, within 0.95 mV of the operating point 40 µs after the supply arrives, and a dip to 1.5 V for 10 µs while enabled recovers to within 0.003 mV (supply_ramp and supply_dip testbenches, CI, cells extracted). On ramps of 10 µs and shorter vtemp overshoots for about 5 µs after the supply arrives, to 3.29 V at typical, 2.98 V at slow_cold and 3.59 V at fast_hot, and ramps of 100 µs and longer stay within 2.05 V, so a host should ignore readings in the first 25 µs after a fast power-up. No ramp takes vtemp below vss.

A supply step of 0.3 V with 50 ns edges while enabled (up from 3.0 and 3.3 V, down from 3.6 V, and back) moves vtemp by up to 1006, 610 and 1077 mV at typical, slow_cold and fast_hot, and vtemp returns within 1.25 mV after 14.2, 16.7 and 9.9 µs (supply_step testbench, CI, cells extracted). Sample at least 17 µs after a gate-drive event that moves the supply by this much.

## Sampling with the host ADC

Your ADC's input is taken as an sg13_hv NMOS sampling switch (2 µm / 0.45 µm) in front of a 2 pF cap_cmim hold capacitor. When the switch closes, the buffer must recharge the capacitor from whatever level your last conversion left on it. When the switch opens, the capacitor keeps the output noise of that moment along with the reading.

The acquisition time runs from the switch's gate edge (1 ns, driven through 1 kΩ) until the hold capacitor is within 1.25 mV (0.25 °C) of the buffer's level. The buffer is enabled and settled with the switch open, and the capacitor starts at 0 V in one run and at vdd in the other. From vdd the buffer's output stage must sink the capacitor's charge, which takes 2.0 to 2.5 µs. Keep the switch closed for at least 3.5 µs before you open it. The 5 µs sample that the model's duty-cycled current assumes covers this.

The output noise is integrated at the hold capacitor from 1 Hz to 1 GHz, with the macro enabled at code 32 and the switch closed. It is an estimate from ngspice's .noise analysis, because ngspice's devices make no noise in a transient, so the sampling itself is not simulated. One sample carries up to 0.43 °C at 3σ (fast_hot, CI, cells extracted). At typical 95% of the noise power lies between 1 kHz and 1 MHz, where the core loop and the buffer set the spectrum, so you can average N reads taken at least 10 µs apart to divide the noise by about √N, down to the 55 µV (0.011 °C) that lies below 1 kHz, mostly flicker noise. The sampling switch adds 23 µV in quadrature, and its noise is positive at every frequency, which the testbench checks before it prints a figure. The split by frequency and by device comes from a scratch rerun of the noise testbench at typical, on the circuit before the Widlar bias chain, that kept each device's spectrum.

These rows are simulated with the four drawn cells extracted and the other leaves as schematics:

| Parameter | Conditions | typical | slow_cold | fast_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Acquisition, capacitor held at 0 V | to within 1.25 mV of the buffer's level, code 32 | 0.55 | 0.69 | 0.46 | µs | cells extracted | CI |
| Acquisition, capacitor held at vdd | to within 1.25 mV of the buffer's level, code 32 | 2.45 | 2.43 | 1.98 | µs | cells extracted | CI |
| Output noise at the hold capacitor, estimate from .noise | 1 Hz to 1 GHz, switch closed, code 32 | 611 | 528 | 723 | µV rms | cells extracted | CI |
| Output noise as temperature, estimate from .noise | 5 mV/K | 0.122 | 0.106 | 0.145 | °C rms | cells extracted | CI |

## Head-resistance tolerance

The curvature correction relies on the contact-head share of the rppd units, and the kit's corners move only the sheet resistance. The head resistance of a real lot can differ from the kit's. In the CI run (cells extracted) every rppd head was scaled by 0.9 and 1.1 with nominal devices, and the trim held every case within 1.94 °C (slow_cold, heads ×0.9). The computed code moves by about 12 codes for each 10% of head resistance.

With nominal devices the trim range therefore holds heads from about 17% low (slow_cold, code 43 with 20 codes to spare) to about 16% high (fast_hot, code 19 with 19 codes to spare). The mismatch samples use part of that room. Their codes sit about six below the nominal chip's, because the kit's rppd mismatch draws move the string-to-R1 ratio about 0.6% high on average (mean code 26.1 against 32 over 300 samples at typical, `make mismatch300` on the circuit of commit eb482e4, doc/crossings.md, schematic; 0.63% over 20 samples at fast_hot, scratch `signoff sim` on the schematic before the array was drawn, Design failures). The highest sample at slow_cold computes code 63 (CI run, cells extracted), so it clamps once the heads are at all low. At fast_hot, mismatch alone with nominal heads can take a chip below code 0, and such a chip fails the trim (Known limits). You must screen the trim for saturated chips.

## Area

| Cell | Width (µm) | Height (µm) | Area (µm²) | Source | Run |
|---|---|---|---|---|---|
| ptat_npn_array | 163.2 | 148.16 | 24,180 | drawn layout | CI cell |
| error_amp_pair | 226.30 | 184.095 | 41,661 | drawn layout | CI cell |
| ptat_mirror | 413.9 | 41.0 | 16,986 | drawn layout | CI cell |
| gain_string | 43.9 | 70.4 | 3,100 | drawn layout | CI cell |
| Sum of the drawn cells | | | 85,927 | drawn layouts | CI cell |

The start-up, second stage, trim mux and buffer are not drawn yet, and neither is the macro's floorplan, so the area of the macro is not known.

The npn array places Q1 on a point-symmetric lattice among Q2, inside three rings of leakage-balance units with vss dummies in the corners:

![npn array layout](ptat_npn_array.png)

The error-amplifier pair is one row of 100 µm fingers between n-well taps, with the halves of each side meeting the same neighbours:

![Error amplifier pair layout](error_amp_pair.png)

The PTAT mirror holds its three branches as nine series chains in one common-centroid row, with the upper devices, the bias replicas and the degeneration resistor below:

![PTAT mirror layout](ptat_mirror.png)

The gain string runs as a Metal1 serpentine of 831 short rppd units, with R1's four long units side by side at its centre:

![Gain string layout](gain_string.png)

## Known limits

- The error after trim reaches 2.27 °C at slow_cold, over the 2.0 °C stretch goal, and the upper 3σ bound of the signed error at 125 °C there is 2.60 °C (CI run, cells extracted). Both carry the unbalanced substrate leakage (below).
- The core loop's phase margin is 57.2° at fast_hot, close to its 55° limit (CI run, cells extracted).
- vtemp overshoots to as much as 3.59 V for about 5 µs after a supply ramp of 10 µs or shorter (Supply disturbances), and a 0.3 V supply step disturbs it for up to 16.7 µs (CI run, cells extracted).
- The leakage-balance units are drawn but left out of the simulated macro, because with them the sign-off takes 250 core-minutes against the plan's 150 (README, Layout). The unbalanced substrate leakage of the npn units adds about 1.1 °C at 125 °C after trim, and the error figures above include it. With the units simulated, the worst of 20 samples after trim was 0.51, 0.87 and 1.16 °C at typical, slow_cold and fast_hot, apart from one fast_hot draw that computed code −8, was clamped at 0 and read 3.36 °C after trim, which fails the ±3.0 °C limit (CI run of d81eb28, with the array and pair extracted and the other leaves as schematics).
- The trim range has no figure at ss, 3.0 V, 125 °C and at ss, 3.6 V, −40 °C, because its per-code testbench needs source stepping or the transient at almost every code there and stops at its 30 minutes. Every other testbench of the crossings has a figure (doc/crossings.md, schematic).
- The buffer's margin is measured with the ADC switch closed on 2 pF. Other loads are not characterised.
- The noise is an estimate from .noise.
- The trim's averaging divides only the noise above about 1 kHz by √256. The 55 µV below 1 kHz (typical, from the scratch rerun in Sampling with the host ADC) stays in the mean of the reads, which at typical takes the read noise after trim to about 0.055 °C at 3σ at 125 °C, over the 0.05 °C of the error budget.
- The two loop-crossover rows (DS) and the curves come from the circuit before the Widlar bias chain and the wake assist, so the wake and start-up curves show the slower wake-up of that circuit.
- The npn array, the error-amplifier pair, the mirror and the gain string are drawn. The start-up, the second stage, the trim mux and the buffer are simulated from their schematics with estimated wire loads, and the macro's floorplan with its va and vq2 routes is not drawn. The string's capacitance is lumped at its taps and every 64 units below them (README, Layout).
- The model's trim yield is 99.44% at slow_cold and 99.56% at fast_hot, short of 99.9% (CI run, model), and overstated at fast_hot (below the model table). It assumes a buffer offset of 1 mV sigma, the error budget's allowance, and its duty-cycled current assumes a 5 µs ADC sample.

## Making the figures again

The noise and acquisition rows come from `signoff sim signoff/derating_thermometer.toml noise acquisition --corner typical,slow_cold,fast_hot`, which takes about 30 s and 55 s of CPU a corner for the two testbenches, and `signoff run` prints both as reported rows.

`make datasheet` runs the trim testbench with 20 samples at the three corners, then the wake, startup, core_loop and buffer_loop testbenches, with `signoff sim` on 3 cores into build/datasheet. scripts/datasheet_plots.py then reruns each transient and loop deck in a copy that writes its curves, checks that the copy prints the same figure as the run, and writes the PNG files above into doc/. Each PNG names its generator in its text chunks.

The plots need matplotlib, which CI does not install. Install it with `python3 -m pip install matplotlib` where it is missing. On the shared 8-core machine `make datasheet` took 24.5 minutes on 3 cores and 70 core-minutes of user time, about half of it in the trim runs. `python3 scripts/datasheet_plots.py --reuse` draws the plots again from the reruns already in build/datasheet/waves.
