# Crossings and the 300-sample trim

The locked corners pair slow process with cold and 3.0 V, and fast process with hot and 3.6 V. The runs below cross them over the ranges that the specification allows, and run the production trim over 300 mismatch samples. They are outside CI. Every figure here comes from the schematic.

## 300 mismatch samples at typical

Command (the `make mismatch300` command with five parallel runs):

    signoff sim signoff/derating_thermometer.toml trim --corner typical --samples 300 -j 6 --out build/mismatch300
    python3 scripts/mismatch_summary.py build/mismatch300/spec/trim

The run below is on the circuit of commit eb482e4 (R1 units of 11.50 µm, the npn array's balance units left out of the simulated macro, as in CI). It took 38 minutes with six parallel runs on the shared 8-core machine. The earlier run, before the Widlar bias chain, the wake assist and the re-centred R1, gave a worst error of 1.81 °C, 1.99 °C for the 3σ of the signed error at 125 °C, and codes 1 to 54 about a mean of 30.3.

| Figure | Value |
|---|---|
| Worst error after trim, over 300 samples | 1.87 °C |
| Error after trim, mean and sigma of each sample's worst | 1.04 °C and 0.28 °C |
| Error after trim, mean + 3σ | 1.90 °C |
| Signed error at 125 °C and 3.3 V, mean and sigma | 1.04 °C and 0.29 °C |
| Signed error at 125 °C, 3σ about the mean | 1.90 °C |
| Computed code, mean and sigma | 26.1 and 7.7 codes |
| Computed code, lowest and highest | 7 and 48 |
| Clamped samples | 0% |

The population is centred on code 26, although the nominal typical chip computes code 32, because the kit's rppd mismatch model moves every sample's string-to-R1 ratio up by about 0.6% on average (Design failures, "Trim codes clamp at fast_hot"). With a sigma of 8.5 codes, 0 and 63 lie 3.6σ and 3.8σ from the mean at typical, so well under 0.1% of chips clamp there. At fast_hot the nominal chip computes code 24, so the lowest 3σ of the population there would clamp. The 20 fixed draws at fast_hot compute codes 1 to 37 (signoff sim of trim at fast_hot, 20 samples).

## Crossings

Command (`make crossings`; the corners after ss_hot_low and ff_hot_low were run side by side with the same command and `-j 1`):

    signoff sim crossings/derating_thermometer_crossings.toml npn_dvbe error_amp_gain buffer_gain core_loop buffer_loop trim_range supply_shift supply_current --corner CORNER --samples 0 --out build/crossings/CORNER

Each crossing reads operating-point guesses made at its own process, temperature and supply (op_set in crossings/derating_thermometer_crossings.toml). Rows whose limits hold only at typical (supply_current) are shown for information.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hot_low | ss, 3.0 V, 125 °C, res, cap and hbt wcs |
| ff_hot_low | ff, 3.0 V, 125 °C, res, cap and hbt bcs |
| ss_cold_high | ss, 3.6 V, −40 °C, res, cap and hbt wcs |
| ff_cold_high | ff, 3.6 V, −40 °C, res, cap and hbt bcs |
| ff_passives_wcs | ff, 3.3 V, 27 °C, res and cap wcs |
| ss_passives_bcs | ss, 3.3 V, 27 °C, res and cap bcs |

### Results

This run is on the circuit of commit 02de1ca, with the Widlar sink in the pb chain and before the wake assist, with the per-code trim-range deck. The first three crossings (ss_hot_low, ff_hot_low, ss_cold_high) ran the earlier buffer-gain deck, and the last three the deck that guesses the buffer's nets from its input level. The six crossings ran three at a time with `-j 2` each, from 07:34 to 08:50 on the shared 8-core machine, and took 11,653 s of user time (194 core-minutes), of which ss_hot_low took 4,923 s.

| Row (limit) | ss_hot_low | ff_hot_low | ss_cold_high | ff_cold_high | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|
| error_amp_gain (≥ 75 dB) | 113.4 | 116.7 | 114.2 | 117.3 | 114.5 | 116.9 |
| buffer_gain, 1.12 / 2.07 V (≥ 75 dB) | 102.8 / 109.6 | 108.6 / 114.2 | 109.7 / 118.6 | 116.7 / 122.1 | 115.0 / 119.4 | 106.0 / 116.5 |
| core_loop_phase_margin (≥ 55°) | 80.4 | 56.5 | 67.3 | 55.8 | 63.2 | 60.3 |
| buffer_phase_margin (≥ 55°) | 70.8 | 66.7 | 70.5 | 67.4 | 71.6 | 67.2 |
| supply_shift (≤ 2.5 mV) | 0.084 | 0.100 | 0.099 | 0.014 | 0.051 | 0.139 |
| supply_current (40 µA at typical only) | 40.8 | 50.0 | 24.8 | 30.4 | 31.3 | 38.2 |
| trim_low / trim_high (≤ −3.95% / ≥ 3.83%) | no figure | −4.00 / +3.88 | no figure | −4.00 / +3.88 | −4.00 / +3.88 | −4.00 / +3.87 |
| trim_step / trim_monotonic (≤ 0.135% / ≥ 0.115%) | no figure | 0.1253 / 0.1248 | no figure | 0.1251 / 0.1250 | 0.1251 / 0.1250 | 0.1251 / 0.1249 |
| npn_dvbe (µV/K, reported) | 187.01 | 186.87 | 181.39 | 181.36 | 183.42 | 183.41 |

Every bench now finds its operating point at every crossing except trim_range at ss_hot_low (ss, 3.0 V, 125 °C) and ss_cold_high (ss, 3.6 V, −40 °C), where the per-code deck needs source stepping or the transient at almost every code and stops at the bench's 30 minutes. These two cases are listed in signoff/pending as crossing_runs. In the earlier run, on the circuit before the Widlar sink, error_amp_gain, buffer_loop and core_loop also had no operating point at ss_hot_low, and buffer_gain at 1.12 V had none at ss_passives_bcs.

The core-loop phase margin is closest to its limit at the fast process (56.5° at ff_hot_low, 55.8° at ff_cold_high), as it is at fast_hot. The enabled supply current exceeds 40 µA in the hot crossings, where the limit does not apply.
