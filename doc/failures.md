# Design failures

Each entry gives what failed, its cause and the fix. Figures are schematic simulations unless stated.

## Circuits

**Start-up released into a nanoamp state.** The first start-up let a replica of the mirror current charge its sense node with no pull-down of its own. Any replica current, even nanoamps, turned the pull off, and the core sat for tens of microseconds with the mirror at a few nanoamps while the starved error amplifier drifted. The fix compares the replica, mirrored four times, against a leak reference of eight 10 um long PMOS in series (about 0.3 uA), so the pull holds until the core carries about an eighth of its current.

**Core loop phase margin 53 degrees at fast_hot.** With a 4.4 pF Miller capacitor and a 9.1 kohm nulling resistor the loop crossed at 99 kHz. The 4000 um2 input pair puts its gate capacitance on vb behind R1 and the npn, a pole near 400 kHz. The Miller capacitor is now 5.8 pF and the nulling resistor 40 kohm, which places a zero near 700 kHz. A scratch run of core_loop at fast_hot gave 67 degrees with these values.

**Buffer unstable with the ADC switch open.** A 76 kohm nulling resistor gave over 70 degrees of margin with the 2 pF load, but with the switch open the output device, the resistor and the stage-one capacitance acted as an active inductor and peaked near 30 MHz (gain margin -4 dB). The buffer now uses 23 kohm, 2.4 pF, a 24u/1u output device and a 2u/4u load.

**Buffer systematic offset 1.86 mV at ss and 125 C.** The output-side upper device of the composite load went into triode, because the output device's VSG was far below the load's. The load is now at IC 18 and 0.19, with the output device sized to match its VSG.

**Composite current sink gave 3.8 uA instead of 6 uA.** With its upper device at IC 0.3 the lower device had 49 mV across it. The buffer's sink is a plain 24-unit device.

**Untrimmed gain spread beyond the trim range.** The kit's npn13G2 mismatch model draws each device's area with a 10% sigma (qarea), whatever its size, so Q1 alone against the average of eight Q2 units gives a dVBE error near 2.7 mV sigma, about 5% of gain. In the first CI run many of the 20 samples at each corner asked for a code below 0 or above 63 (reads up to +9.5% at 27 C), were clamped, and kept errors of 6 to 20 C after trim. In the same run 4 of 60 power-up transients stopped with 'timestep too small' on the en edge, which the wake deck avoids with a 20 ns step. The plan's budget assumed about 1% before trim. Not fixed yet: more parallel units in both devices, or a wider trim range, are the candidates.

**Core check failed trimmed low-gain chips.** The rule asked for vtemp/dVBE between 26 and 29, but code 0 on a low-gain chip gives 25.99. The bound is now 24 to 31, still far from a dead or latched core.

**Trim codes clamp at fast_hot.** With R1 centred so that the typical chip computes code 30, the nominal chip computes code 41 at slow_cold and 17 at fast_hot, because the res corners move the sheet and not the heads. The 20 mismatch samples spread about 8 codes sigma (0.9% of gain), so at fast_hot two samples asked for codes -5 and -1 and were clamped at 0 (2.27 and 0.70 C after trim, still within 3 C, signoff run before the last CI run). The trim-range budget assumed a corner line of 1.15% and the measured one is about 1.6%. The kit's rppd mismatch model draws its sheet, width and length deviations as gauss(1, 1), so every sample moves each resistor by one sigma on average, and more for the short string units than for the long R1 units. Over the 20 samples at fast_hot and 27 C the string-to-R1 ratio averaged 0.63% above the nominal chip (core_gain 27.93 against 27.755) and the computed code averaged 12.5 against 17, with a sigma of 8.5 codes (1.06%), of which dVBE gave 0.93% (a scratch bench printing the exact code, `signoff sim --at temp=27 --at vdd=3.3`, fast_hot, 20 samples). Attempt 2 built the array as 64 and 512 units with the balance units as one instance of m=448. Its operating points converged at -40 and 27 C, but not at 125 C (see the balance units below), and without the balance the larger array doubles the leakage error, so the array is back at 32 and 256. The same scratch bench with heads scaled by 0.9 at slow_cold computed code 52.5, and with heads scaled by 1.1 at fast_hot code 5.5, so there is room to move R1. R1 units are now 11.57 um long instead of 11.465 um, which raises every code by about 7: the typical chip computes code 37.6, the worst sample at fast_hot should compute about 2.7 and the slow_cold chip with heads at 90% about 59.5.

**Trim yield short of 99.9%.** The model's trim yield read 99.92, 97.34 and 99.91% at typical, slow_cold and fast_hot (CI run of b9e2e46), with the nominal chip at codes 37, 48 and 24. Over 20 draws at slow_cold the npn array gives 8.4 codes sigma of the code's 7.9 (hot-end error split above), so the range holds the corner span of 24 codes and about 2.4 sigma either side. Three attempts were made:

1. Re-centring the gain (built). R1 units of 11.50 um instead of 11.57 um raise the gain by about 0.6%, so the nominal chip computes codes 32, 43 and 19, and the model's yield is 100, 99.39 and 99.54% (signoff sim of the model bench at the three corners, schematic with the array and pair extracted, before the balance units were simulated). The kit's rppd mismatch moves the sign-off's samples about 4.5 codes lower still, so the fast_hot samples now sit nearer code 0 (lowest of the 20 fixed draws about code 3 by the shift, against 7 before).
2. A 0.133% step with R1 as 16 units (model draws only). Taps at 720 + c with code 32 at 752 widen the range to 8.4%, and R1 as eight pairs of the same long units halves its mismatch at the same head share. The model's draws, with the fitted corners of attempt 1, give 99.81 and 99.88% at slow_cold and fast_hot, still short, so it was not built.
3. The array as 64 and 512 units (model draws only). It gives 99.93 and 99.95% in the same draws, and 100 and 99.95% with the step of attempt 2. It was built once before (attempt 2 of the clamp entry above) and reverted, and it now needs 448 balance units, 1024 npn units in all, which the plan's CPU budget cannot carry with the macro's rows as they are.

The yield stays in the pending list with these figures.

**Error amplifier offset with a longer load.** The input pair alone gives 0.121 mV sigma over the row's 20 draws at 4000 um2 a side (scratch ngspice runs of the offset deck with the load's mismatch scaled away, schematic), so cutting the load alone cannot meet the 0.12 mV row. The first attempt doubled the pair to 400u/10u parts and made each load device 80u/80u (IC 8). It read 0.094 mV, but the 25,600 um2 load put about 60 pF on d1 and pulled the mirror pole below the loop crossover, and core_loop at fast_hot had -250 degrees of phase at its 53 kHz crossover (scratch run of the core_loop deck on the edited netlist, schematic). A longer load gains offset only as the square root of the mirror pole it gives up.

**Degenerated load at a 1.5 uA tail.** About 250 kohm of rppd in the load sources, with the doubled pair, took core_loop at fast_hot to 27 degrees, and 125 kohm to 49 degrees (scratch runs, schematic). Degeneration raises the impedance of d1 by 1 + gm·Rs and moves the mirror pole down with it. The first stage now runs at 6 uA, which raises the load's gm about 2.7 times, so 46 kohm (gm·Rs about 1.7) leaves the mirror pole near where it was.

**Degeneration resistors too narrow.** With 1 um wide rppd, 177 um long, the load still gave 0.11 mV over the 20 draws and the row read 0.129 mV (scratch runs, schematic). The kit gives rppd a width mismatch of 0.01 um, which is large against 1 um. The resistors are 4 um wide and 708 um long, and the scratch run read 0.094 mV.

**Systematic offset from the degenerated load.** The 0.14 V across the load resistors raised d1 about 0.34 V above o1 at fast_hot, where the first stage has the least gain, and the nominal offset went from -0.028 to 0.156 mV, worth about 0.28 C at 125 C. MN6L is now 12u/2u at IC 6 and the second stage runs at 9 uA, so o1 sits 0.13 V below d1 and the nominal offset is 0.044 mV at fast_hot (scratch operating points, schematic).

**Wake-up slowed by the larger Miller capacitor.** The offset rework first kept the loop's crossover near 80 kHz with a 17 pF Miller capacitor and a 26 kohm nulling resistor, and wake_up read 61.7, 43.0 and 31.7 us at slow_cold, typical and fast_hot (signoff sim of the wake bench, schematic). After en, o1 starts from the power-down clamp at vss and must climb to about 0.8 V at slow_cold before MN6 takes pg. During that climb the core holds only about 20 mV across the amplifier's inputs, so the first stage charges the Miller capacitor at roughly gm·20 mV, and the climb took about 30 us. The crossover frequency does not set it: 12.2 pF with 73 kohm crossed at 119 kHz at slow_cold and still woke in 50.6 us (scratch wake runs at slow_cold on the edited netlist, schematic). Wake-up at slow_cold fell with the capacitor alone, 52.0 us at 13.6 pF and 47.7 us at 10.9 pF, and a wider MN6L (24u), which lowers o1's final level by 0.05 V, gained only 3 us. The capacitor was then set to 10.9 pF with a 94 kohm nulling resistor, whose zero near 160 kHz kept the core loop's margin near 57 degrees at fast_hot on the schematic. The short pair tried in the offset rework on the drawn pair moved it to 14.2 pF with 73 kohm, and it went back with that pair (below).

**Error amplifier offset at its limit with the extracted pair.** The row error_amp_offset_sigma read 0.130 mV over its 20 draws in the CI run of 0c8c094 and 0.119 mV over 60 samples, against 0.12 mV, with the pair extracted. The pair's long devices and the NMOS load each carried about half of the variance. Any change on either side costs core-loop margin at fast_hot (55.7 degrees against 55) or wake-up time at slow_cold (48.4 us against 50), so each candidate below was measured on the extracted pair with `signoff sim signoff/derating_thermometer.toml offset --corner typical --samples 60 -j 3`, `core_loop error_amp_gain --corner fast_hot`, `core_loop --corner slow_cold`, `wake --corner slow_cold` and `supply_current --corner typical`.

**Wider input pair broke the core loop.** The first attempt made every long pair device 800u/10u (16,000 um2 a side, IC 0.8) and left the compensation alone. The offset fell to 0.079 mV over 60 samples and the pair's own row read 0.070, 0.063 and 0.080 mV, but core_loop at fast_hot gave 27.8 degrees at a 171 kHz crossover (signoff sim, extracted pair). The pair's gate capacitance loads va and vb, where vb sits behind R1 and Q2, and twice that capacitance pulls those poles close to the crossover. A scratch rerun of the same deck with the original pair read 55.7 degrees. The pair's area therefore cannot grow at this crossover.

**More load degeneration cost margin.** Rerunning the 60 offset decks with the original pair and RS1 and RS2 doubled to 4u x 1416u (92 kohm) gave 0.099 mV, and the same edit gave 50.9 degrees at fast_hot (scratch reruns of the signoff decks with the extracted netlist edited). The degenerated load raises the impedance of d1, which moves the mirror pole down. A 12.2 pF Miller capacitor gave the margin back (57.3 degrees), but wake-up at slow_cold grows with the capacitor, so this was not used.

**Shorter input pair at the same area.** The second attempt keeps 8000 um2 a side and draws the long pair devices as 800u/5u (IC 0.4). The pair's gm rises by about 40%, which divides the share of the load and its resistors by as much, while the gate capacitance stays the same. The higher gm moves the crossover out, and with the 10.9 pF capacitor the margin at fast_hot fell to 42 to 45 degrees (scratch reruns, with RS also doubled). The wider pair also charges the Miller capacitor faster after en, so a larger capacitor costs less wake-up time than before: 16.2 pF woke in 51.8 us (with RS doubled) and 14.2 pF in 48.1 us (scratch wake runs at slow_cold, extracted netlist edited). The attempt set the Miller capacitor to 14.2 pF (97u x 97u) and the nulling resistor to 73 kohm (0.5u x 140u), which keeps the zero near 155 kHz, since 125u and 160u of resistor gave 55.7 and 54.8 degrees against 55.9 at 140u (scratch, 13.6 pF). The load and its resistors are unchanged. The results on the built cell with the pair extracted (signoff sim at each corner, and `signoff run signoff/error_amp_pair.toml` for the pair's own row) are:

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Offset sigma, 60 samples | aim 0.095 mV | 0.087 | | |
| error_amp_offset_sigma, 20 samples | ≤ 0.12 mV | 0.063 | | |
| Core loop phase margin | ≥ 55 degrees | 62.7 | 67.5 | 57.9 |
| Error amplifier open-loop gain | ≥ 75 dB | 116.7 | 115.2 | 116.5 |
| Wake-up | ≤ 50 us | 33.9 | 48.2 | 24.0 |
| Enabled supply current | ≤ 40 uA | 34.4 | | |
| pair_offset_sigma, 20 samples | ≤ 0.12 mV | 0.089 | 0.078 | 0.112 |

The 60 samples have a mean offset of 0.041 mV. The pair cell passes DRC and LVS and measures 237.6 x 184.4 um.

The CI run of commit 8739435, with this pair, then failed error_hot_3sigma: the signed error at 125 C at slow_cold reached 3.02 C at mean plus 3 sigma against 3.0 C (2.96 C with the 400u/10u pair in the CI run of 0c8c094). The short pair moved the whole error, not only its spread. The nominal error after trim rose from 0.97 to 1.21 C at typical and from 1.65 to 1.93 C at slow_cold, the worst sample after trim from 2.36 to 2.93 C, the supply shift from 0.088 to 0.166 mV at typical, and the power-down current at fast_hot from 164 to 199 nA against 200 nA, because the 800 um pair devices leak twice as much when off (same CI run, npn array and pair extracted). A 5 um channel also drifts more in systematic offset over temperature than the 10 um one. The pair, the Miller capacitor and the nulling resistor are back at 400u/10u, 10.9 pF and 94 kohm, and the offset row is open with 0.130 mV.

**Hot-end error split by mismatch group.** The signed error at 125 C after trim missed the 2.0 C stretch row at slow_cold, so its spread was split by group over the row's 20 draws. Each rerun turns one group's mismatch off and keeps every other instance's draw, in a scratch copy of the kit's model files whose mismatch sigma of an instance with mm_ok=0 is 1e30 instead of 0, so that the instance still takes its random number (with the kit's own mm_ok=0 every later instance takes the next one's draw). One 27 to 125 C sweep at code 32 and 3.3 V per draw gives the code and the error at 125 C, with the tap scaled to the code (scratch runs at slow_cold on the current circuit, npn array and pair extracted, the other leaves schematic). With every group on, the draws give 1.72 C mean and 0.80 C at 3 sigma (0.71 C without the rounding of the code), close to the CI run of b9e2e46 (1.70 and 0.85 C). Each group's line is the 3 sigma of the change that turning it off makes, draw by draw:

| Group | Error at 125 C, 3 sigma | Code, sigma |
|---|---|---|
| Input pair (error amplifier) | 0.67 C | 1.5 |
| NMOS load and its resistors (error amplifier) | 0.45 C | 1.2 |
| PTAT mirror | 0.33 C | 1.0 |
| Output buffer | 0.16 C | 0.4 |
| npn array | 0.06 C | 8.4 |
| R1 and the string | 0.02 C | 3.0 |
| Second stage, start-up and mux | 0.00 C | 0.0 |

The npn array and the string set the code but hardly the error at 125 C, because their mismatch is a gain error, which the trim removes. The error amplifier's offset is the largest line (0.81 C for pair and load together), and the random lines other than the offset already come to 0.37 C, below the 0.8 to 1.0 C that the budget allowed them. The code's rounding adds up to 0.25 C at 125 C. The mean is the larger term: 1.72 C, of which the unbalanced substrate leakage is about 1.1 C (see the balance units under Layout), so the stretch row needs the balance, not a smaller spread. The code spread is the opposite case: the npn array gives 8.4 codes sigma of the 7.9 of all groups together (the two are correlated over 20 draws), which is what limits the trim yield.

**Second stable state on fast supply ramps.** On a 1 us ramp with en tied to the supply, the macro settled at typical with pg at 0.45 V, vtemp at 3.22 V and 484 uA from the supply, and the core check read it as off. The pb chain copied pg through two simple mirrors, so with pg low the error amplifier's tail and second-stage load (both biased from pb) grew with the core current. The degenerated first-stage load could not sink that tail, o1 rose to 2.3 V, MN6 held pg low, and the start-up saw full current and stayed off. With pg forced by a source and swept from 0 V to the supply (DC sweep of the macro fixture, schematic, circuit before the fix), the current that the circuit pushes into pg was positive only down to pg = 1.23 V (core at about 7.5 times its current, tail near 45 uA), negative below that, and zero again near 0.45 V, the false state.
The fix bounds pb. MN2 is now a Widlar sink, 20 times MN1 (which runs in weak inversion) over about 172 kohm of rppd, so the pb current grows only with the logarithm of the core current. The same forced-pg sweep on the fixed circuit finds one crossing at every corner, at the designed point: below it the circuit pushes 6.9 to 19.7 uA into pg at slow_cold, 13.8 to 32.5 uA at fast_hot, and o1 stays below 0.15 V (slow_cold) and 0.29 V (fast_hot), with pb held within 1.56 to 1.83 V and 1.99 to 2.39 V. Every bias in the loop around pg is then bounded when pg is low, so no second crossing can form. Every ramp of the supply_ramp bench (100 ns to 1 ms) ends in the designed state at every corner. The core loop's phase margin rose slightly (56.9 degrees at fast_hot, scratch core_loop run, schematic), because the Widlar lowers the pb chain's gain.

**vtemp overshoot after a fast supply ramp.** Not fixed. On ramps of 10 us and shorter vtemp rises to 2.9 to 3.6 V for about 5 us after the supply arrives, above the 2.2 V at which a host would raise a false hot alarm (supply_ramp bench, schematic). While the supply rises, o1 climbs to about 2 V with the start-up's pull on pg, the second stage holds pg near vss, and the core runs at many times its current. pg then returns at the second stage's load current (9 uA) into about 20 pF of mirror gates and Miller capacitance, which takes 3 to 4 us, and the buffer follows the string down at its sink current. Ramps of 100 us and longer stay within 2.04 V. The row stays pending.

**Supply step glitch.** A 0.3 V step with 50 ns edges moves vtemp by 0.6 to 1.1 V, and vtemp returns within 1.25 mV after 9.4 to 16.8 us (supply_step bench at the three corners, schematic, with the Widlar sink). pg does not follow the supply at high frequency, because the Miller capacitor closes a local loop through MN6 that holds pg at about 1/gm6 (near 8 kohm) to vss. A capacitor from pg to the supply only helps above gm6/(2 pi C), so it would have to be about 100 pF to cover the core loop's settling. Attempt 1 put 3 pF and 10 pF cmim from pg to vdd: the glitch at typical fell from 1016 to 1006 and 986 mV, the recovery went from 14.1 to 14.4 and 14.8 us, and the core loop's margin at fast_hot fell from 56.9 to 55.4 and 52.0 degrees (scratch runs of the supply_step and core_loop decks on the edited netlist, schematic). A second stage referenced to vdd would let pg follow the supply, but the 0.6 V input common mode needs the PMOS pair and its NMOS load, so o1 is referenced to vss. The recovery and the glitch are reported rows, and the datasheet states them.

**Wake assist with a hard stop.** The wake assist was first tried as an ideal current source into o1 from en, in scratch copies of the wake deck at slow_cold (schematic). The deck starts with va below vb (see the off state of the wake deck below), so for the first few microseconds the first stage pulls o1 down against the source. 2 and 3 uA for 5 us woke in 40.6 and 40.5 us, against 40.7 us without an assist, and a current that decays from 8 uA with a 3 us time constant woke in 39.9 us, because o1 fell back once the source faded and its slow climb began again. 6 uA for 8 us with a hard stop woke in 24.0 us. The core ran at about three times its current while va caught up, vtemp reached 2.98 V, and o1 fell to 0.36 V when the source stopped. 5 uA for 4 us followed by a linear fade over 3 us woke in 14.2, 15.1 and 13.6 us at slow_cold, typical and fast_hot. The assist is therefore a flat current that fades out over a few microseconds, so that the loop takes o1 over without a step.

**First assist faded too early.** The first transistor assist had a 0.6u/8u source and a 1u/2u switch. It gave 4.4 uA and began to fade 3 us after en at slow_cold, while va was still 0.3 V below vb, and woke in 39.2 us at slow_cold and 21.9 us at typical (scratch wake runs, schematic). A 0.6u/6u source (6 uA at slow_cold) and a 2u/2u switch, which holds the full current until the window reaches about 1.3 V, woke in 17.2, 13.7 and 13.1 us at slow_cold, typical and fast_hot.

**Slow window discharge.** With 1u/0.5u discharge devices the window took 44.3 ns at typical and 46.5 ns at slow_cold to fall to a tenth of the supply after the 0.2 us en pulse, counted from en's mid level (signoff sim startup, schematic), against 50 ns. Most of that is the discharge of the 4 pF window capacitor. The devices are now 4u/0.5u, and the same figure is about 22 ns.

## Simulation

**Operating points with self-heating HBTs.** The kit's npn13G2 has a thermal node. On the first Newton step of an operating point it received NaN, gmin stepping then failed, and the fallbacks took minutes. The configuration goes straight to source stepping (gminsteps=0), and every deck includes a nodeset of every net of the macro, made at its own corner by a power-up transient from rest (`make nodesets`). An operating point seeded from another corner's temperature or supply still falls back to a slow transient, so each corner has its own file.

**Dummy npns stopped the operating point.** The 16 dummies of the array, with every pin on vss, carry no current and left internal nodes that made the matrix singular. They are left out of the schematic, because LVS drops shorted dummies, and stay in the drawn array.

**Loop phase margin read against the phase at 1 Hz.** The error amplifier's dominant pole lies below 1 Hz, so the phase at 1 Hz was already -60 degrees and the margin read 117 degrees. The loop benches now sweep from 1 mHz.

**Phase margin misread by a large loop-break inductor.** A 1e9 H inductor loaded the buffer's 5 Mohm output, and the low-frequency phase read -145 degrees. The loop benches inject at the cut with a series voltage and a shunt current (Tian's method), which keeps the real loads on both sides.

**Split run on a stale build.** The first split of the hot-end error by mismatch group read its netlist from a working checkout whose build/ predated the Widlar bias chain and the wake assist, because the schematic had been merged without `make all`, and the model bench there stopped on the wake deck's missing assist device. The runs were discarded and repeated after `make all`. Copy a run's cells.spice only from a folder built from the commit under study.

**Comparisons in control blocks.** ngspice reads a bare `<` in a `let` as an input redirection. The decks use `lt` and `gt`.

**Temperature sweep of the string.** With the default tolerance the 831-unit string showed a 300 ppm dip in a temperature sweep, worth 0.1 C. The characterisation decks use reltol 1e-6 and vntol 1e-9.

**Operating points fail with the leakage-balance units.** The array was first built with 224 balance units on va (collector, base and emitter on va, substrate on vss), so that va and vq2 each carry 256 collector-substrate junctions and lose the same leakage at 125 C. ngspice's first Newton solve of an npn13G2 that carries no current never converges, because the kit's VBIC model starts every junction at its critical voltage. This holds for a single unit driven by a voltage source, with every pin on one node, with base and emitter tied, or with the emitter moved to vq2, with and without self-heating, and with a larger iteration limit, rshunt, gmin or KLU. In the macro gmin and source stepping fail as well. A transient from rest (ngspice optran, 150 us in 0.1 us steps) does reach every corner's operating point, and gave dVBE/T of 181.35, 183.39 and 186.39 uV/K at -40, 27 and 125 C with the balance units (npn_dvbe decks, schematic), so the balance works as planned. But it costs 30 to 90 s an operating point on one thread, the trim's eight sweeps a code would take minutes each, and the transient failed its first step at -45 C and at 27 C once the trim pins were driven by behavioural sources. The balance units are therefore left out of the schematic, the operating points come from Newton iteration from the corner's nodeset again, and the transient from rest is kept only as the fallback where Newton fails (at -40 C). The leakage imbalance is open: about +1.5 C at 125 C after trim by the plan's analysis, and the units must return as the drawn array's dummies together with a way to simulate them. With the 1e12 ohm node shunts of the configuration, the balance units as one npn13G2 instance of m=448 (every pin on va) let Newton converge at -40 and 27 C in 8 s, but at 125 C Newton, gmin stepping and source stepping all fail, with m=448, m=16 and m=1, and with an iteration limit of 2000. A balance unit with its collector alone on va and base and emitter on vss fails the same way.

**Zero-bias start for the balance units.** A `.nodeset` cannot name a unit's internal nodes (ngspice ignores names with #), and a single balance unit at 125 C with guesses on its s1 and t nets still needed source stepping (276 iterations). The VBIC model starts a junction at its critical voltage only when the instance is not marked off. An instance marked off starts Newton at zero junction bias, which is where a unit with collector, base and emitter on one net sits, and is released once the first Newton pass has settled, so the flag changes the starting guess and not the circuit or its solution. Marked off with `alter @q.x1.qnpn13g2[off]=1` before `op`, the single unit converged by Newton in 3 to 4 iterations at -40, 27 and 125 C at the same point. scripts/gen_npn_off.py writes that line for every unit of the simulated array whose collector, base and emitter share a net apart from the substrate's (build/nodeset/npn_off.spice, made by `make nodesets`). Every macro deck includes it before its first analysis and after each `reset`, which drops it, and the trim and model decks include it at the head of their control blocks.

With the balance units added to a scratch copy of the extracted array, every operating point below converged by Newton from the corner's guesses, with no gmin or source stepping and no transient fallback (signoff sim, npn array and pair extracted). The 150 us transient operating point gave 186.38 uV/K at fast_hot in 374 s of CPU against 20.5 s for the whole run with the flag.

| Bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| npn_dvbe, dVBE/T | 183.38 uV/K | 181.34 uV/K | 186.38 uV/K |
| core_loop, phase margin | 62.2 deg | 67.0 deg | 57.0 deg |
| trim_range, code 0 / 63 against 32 | -4.00 / +3.88% | -4.00 / +3.87% | -4.00 / +3.87% |
| trim, nominal chip, error after trim / at 125 C | 0.19 / -0.17 C | 0.39 / +0.39 C | 0.82 / -0.80 C |
| trim, nominal chip, code | 37 | 48 | 24 |

The flag leaves the Newton iteration counts unchanged (17 for npn_dvbe, 348 for a trim sweep deck and 1578 for trim_range at fast_hot, with and without the units), but the 224 extra VBIC instances are loaded in every iteration and time step, and each re-evaluates its temperature expressions at every swept temperature. On one thread at fast_hot the same decks took 15.2 s against 12.2 s without the units (npn_dvbe), 48 s against 33 s (core_loop), 701 s against 575 s (trim_range), 3.0 s against 2.6 s (the trim's operating point) and 74 s against 42 s (a trim sweep deck), and the wake deck at typical 112 s against 70 s.

With the units the trim's power-up at typical stopped with 'timestep too small' on Q2's first unit 1.04 us into the run at a 50 ns step, with and without the flag, since a start with uic never runs the operating point. It runs at a 20 ns step (135 s against 80 s at 50 ns without the units, scratch copies of the trim's deck).

The CI run of d81eb28 then simulated the units in every row of the macro with the flag. Every bench converged, and the balance showed as planned: npn_dvbe read 186.38 uV/K at fast_hot, the nominal chip's error after trim fell to 0.30, 0.35 and 0.48 C at typical, slow_cold and fast_hot, and the worst of the 20 samples to 0.51, 0.87 and 1.16 C (signed error at 125 C within -0.67 to 0.71 C at typical and -0.21 to 1.23 C at slow_cold, mean and 3 sigma). Three things failed. The macro's `signoff run` took 2530 s and 250 core-minutes (14961 s user and 70 s system) against the plan's 150, which a 2-core machine could not finish within CI's 120 minutes. The powerdown transient at fast_hot stopped with 'timestep too small' at 0.25 ns on a balance unit. And the 224 extra instances each take a draw of the kit's npn area, so every later instance's draw moved and the 20 samples became new chips, one of which computed code -8 at fast_hot and was clamped (3.36 C after trim, error_after_trim missed). The units are therefore left out of the simulated macro again, so the 20 samples are the earlier draws, and the zero-bias lines stay in every deck (the file is empty while the units are out). The balance needs a cheaper simulation of the 224 units, for example one instance if ngspice can be shown to honour its multiplier, and the powerdown transient must be solved with them.

**Self-heating of the npn units.** With the kit's thermal node in every unit the first Newton step of an operating point received NaN and the power-up transient that makes the nodesets stopped with 'timestep too small' at 2.5 us on the supply ramp at slow_cold. Every unit now carries selft=0 (a project symbol, xschem/symbols/npn_unit.sym, prints it). At 0.1 uA a unit the self-heating is below 1 mK. The nodeset transient also runs with a 20 ns step and keeps only its last microsecond, since five parallel runs that kept every point ran the machine out of memory.

**Slow loops of operating points.** Each operating point in a control loop keeps a plot of about 1100 vectors. Adding `destroy all` after each took 64 operating points from 45 s to 10.5 s.

**Log order and digits.** ngspice buffers stdout, so notes on stderr landed mid-line in a redirected log, `echo $&vec` prints six digits, and a failed operating point in a loop leaves the previous plot in place. The trim runner uses `ngspice -b -o LOG`, prints with numdgt 10 and rejects a repeated plot name.

**Trim sweep too slow.** A temperature sweep in 1 K steps from -40 C took over 13 minutes a code and started from an operating point far from its nodeset. The sweeps now start at 27 C and 3.3 V, where the nodeset was made, and step outwards along the 13-point grid itself. Half-grid steps cost 10 s more a code on the 512-unit array, and full steps converge at tt, ss and ff (schematic, code 32, balance units left out).

**Nested supply and temperature sweep.** In a nested `dc vsup ... temp ...` ngspice restarts every outer step from the nodeset, so it is no continuation, and the cold steps and 3.0 V did not converge. Each sweep is now a single temperature sweep that starts at the nodeset's own point, with the supply stepped at 27 C by continuation and a supply offset that fades over the first steps of the temperature sweep.

**Trim runs slowed by the operating-point guesses.** A mismatch sample of the trim bench took about 64 s on one thread, 58 s of it in the sweep deck, and each of that deck's eight DC analyses spent about 5 s on its first point. In the Newton iterations that hold the `.nodeset` values, ngspice clears the matrix row of every guessed net and finds each row's entries by a search over all 10,188 equations, so the 2369 guessed nets cost about 0.2 s an iteration. The trim decks now leave out the guesses on the nets inside the gain string and on the thermal and substrate nodes inside the npn units, which keeps 188 nets. Those nets are linear or follow their device's terminals, so Newton settles them in one step. The decks also solve with KLU and step the supply from 3.3 V to 3.0 V and 3.6 V in one step, which Newton takes in three iterations. A sample run now takes about 25 s, a nominal run about 72 s instead of 155 s, and no figure moved by more than 0.001 C (signoff sim trim with 2 samples at each corner, before and after, schematic). Each point also fails the sweep if vtemp is 5 mV or more from the selected tap, as the transient core check does. Most of the remaining time is the temperature setup of every PSP and r3_cmc instance, about 0.4 s for each swept temperature. A nested sweep would save only part of that, because ngspice restarts it from the guesses at every outer step.

**Corner temperature in the trim sweeps.** The corner header sets `.temp -40` or `.temp 125`, so the 27 C supply steps first ran at the corner's temperature. A temperature probe written with every point caught it, and the sweeps now set `option temp=27` first.

**Power-up read below the DC point.** At typical and code 32 the trim's power-up settled 0.85 mV below the DC point on the first circuit, and 0.92 mV below on the 512-unit array (1.497678 V against 1.498596 V for a power-up from rest, schematic, same deck otherwise). It started from the operating point with en low, which ngspice reaches only by source stepping, and in the transient that followed every rppd unit of the string passed a few pA to its body, so the string current at its foot fell by 850 ppm. A power-up from rest with the supply on (uic), as in the wake deck, settles on the DC point. The trim's power-up now starts from rest, and the nominal run prints power_up_gap_mv, which the power_up_gap row holds to 0.05 mV. A trim run at typical with the balance units left out of the array (see below) gave 8.9e-5 mV, and power-ups at ss and ff matched the DC points of their sweeps within 1e-5 mV, schematic.

**Transient at -40 C and 125 C.** At -40 C the npns fail the timestep control on a 100 ns en edge, and the operating point at zero supply fails. At 125 C a start with uic fails its first step. The wake deck holds the step at 50 ns, where wake_up moved by 0.08 us against a 20 ns step at slow_cold, and the startup deck at 100 ns (see below), and the startup deck starts from rest with uic only at the slow corner.

**Startup deck held at a 20 ns step.** The startup deck kept the wake deck's 20 ns maximum step over all 420 us and saved every node of the macro, so each corner took 270 to 320 s on one thread and 1.6 GB of memory for about 23,000 points. At slow_cold the same deck with a 100 ns and a 200 ns maximum step passed every en and pd edge, and its settling time stayed within 0.05 us of the 20 ns run. The deck now runs at 100 ns with KLU and saves only the six nets that its measures and core check read. It takes 120 to 170 s a corner in 110 MB, settle_us moved by at most 0.015 us and vce_max_v by at most 0.05 mV, and every off and return level by at most 1 uV (signoff sim startup at each corner, before and after, schematic).

**Supply ramp fought the fixed supply.** The first start-up deck fed its ramp through 1 mohm into a node that the fixture already held at vdd, so no ramp reached the macro. Each deck now owns its supply source.

**Core check too tight for a high-gain chip.** A mismatch sample 7% high read 78.6 mV across R1 at 125 C, over the 78 mV bound of the core-on rule, although the core was on. The bound is now 35 to 90 mV, still far from a dead (0 V) or latched core.

**Transient operating points.** Where Newton iteration from the nodeset fails, ngspice falls back to a transient from rest. Its default of 10 us in 0.1 us steps ends before the core has settled, and at -40 C it gave a dVBE/T of 181.99 uV/K against 181.35 uV/K when settled, with va 1.2 mV off vb, which the core check then let pass. The fallback is now 150 us, and the core check requires va within 2 mV of vb. With a 0.1 us step and no source stepping the fallback stopped with 'timestep too small' at -40 C and at zero supply (the start-up deck at typical), so it keeps source stepping before the transient and holds the step at 20 ns, as the wake deck does (optran 1 0 1 20n 150u 0 in the configuration's init). The buffer_gain deck at slow_cold, whose input is forced to 1.12 or 2.07 V, still fails this way (timestep too small in one run, past the bench's 30 minutes in another), so that row has no figure at slow_cold and is open. With the node shunts below, buffer_gain at slow_cold gets its operating point by Newton (107.5 and 117.4 dB, signoff sim, schematic).

**NaN on the first Newton step at ss and -40 C.** With the ss MOS models at -40 C the first Newton step of every operating point gave NaN on va, and the benches fell back to the 150 us transient (300 to 1300 s a run). The NaN stayed with the kit's tt HBT, res and cap models and went with the tt MOS models or at -20 C. A 1e12 ohm shunt on every net of the leaves did not cure it, so the weak node is inside a device, where off channels at ss and -40 C leave almost no conductance. The configuration now sets rshunt, a resistor from every node to ground. At 1e14 ohm the NaN went, but the trim-range sweep at slow_cold accepted two points 0.48 mV off (a step of 0.083% against 0.125%) and took 245 s, and at 1e13 ohm its operating point fell back to the transient. At 1e12 ohm it is clean in 52 s, npn_dvbe at slow_cold takes 8 s instead of 320 s, and the power-down current at fast_hot reads 160.7 nA against 157.7 nA.

**Trim-range sweep opened at code 0.** The code sweep started at code 0, whose operating point Newton could not reach from the guesses made at code 32, so at -40 C it started from the transient fallback. The sweep now runs from code 32 up to 63 and from 32 down to 0. With the larger error-amplifier pair the sweeps from code 32 failed too at slow_cold in the CI run of commit d2344ad: the first point of each DC sweep needed source stepping although the operating point before it converged by Newton, and at code 4 the transient fallback stopped with 'timestep too small', so the four trim-range rows had no figure there. The deck now reads each code at its own operating point, 64 of them from the guesses made at code 32, which takes 334 s at slow_cold (signoff sim, schematic).

**Operating points chosen by the supply.** The guesses were chosen by the supply, so a run at fast_hot's process and 3.0 V read the slow_cold file. They are now chosen by the MOS process that the corner's model section sets (its dphibo factor), and each crossing corner names its own guesses through the op_set parameter.

**Smaller guesses for every bench.** The trim decks' cut to the 188 nets outside the string and the npn units was tried in the guess files of every bench. npn_dvbe and core_loop at slow_cold then ran in 3 and 8 s instead of 8 and 20 s, but the trim-range deck at slow_cold no longer reached its operating point by Newton and fell back to the transient. The guess files keep every net, and only the trim decks drop them.

**Operating points at the ss crossings.** At ss, 3.0 V and 125 C, error_amp_gain, core_loop, buffer_loop and trim_range find no operating point from the guesses made at that crossing, and at ss, 3.6 V and -40 C the per-code trim-range deck falls back to the transient at almost every code (make crossings, doc/crossings.md). The decks that hold the core at a plain operating point converge there by source stepping. The cause has not been found; the guesses come from a power-up transient made without the node shunts, which is the first thing to rule out. Not fixed, and listed as crossing_runs.

**Buffer gain at a 1.12 V input with the extracted cells.** With the npn array and pair extracted, buffer_gain at typical with its input forced to 1.12 V found its operating point only through the transient fallback (445 s in the CI run of 0c8c094), and at fast_hot through source stepping (207 s), against about 15 s for the other points. The corner's guesses hold the buffer's tail and cascode nodes where they sit with the input at the tap (1.49 V at typical), so at 1.12 V the tail guess was 0.29 V high and the input pair started nearly off, and they guess nothing for vinp, vinn and vtemp, which the dt_buffer_open copy moves. Newton and source stepping failed for the operating point and again for the ac analysis (625 s of CPU in `signoff sim` at typical). Guessing the tail and cascode nodes alone cured 1.12 V but broke 2.07 V, and guesses 60 to 90 mV above their levels failed at slow_cold. The deck now guesses vinp, vinn, vtemp and adc at vin, and the tail and cascode nodes at vin − 1.0 V and vin − 0.9 V, 0.1 to 0.3 V below their levels. Newton then converges at every corner and both inputs with no stepping or transient fallback, in 26 to 39 s of CPU a point including signoff's set-up, and the gain is unchanged at the CI figures' 0.1 dB: 111.09 / 118.97 dB at typical, 107.56 / 117.37 at slow_cold and 108.84 / 116.93 at fast_hot (`signoff sim signoff/derating_thermometer.toml buffer_gain --corner CORNER --at vin=1.12` and `2.07`, npn array and pair extracted). Guesses 0.1 V higher or lower converged as well (scratch reruns at typical and slow_cold).

**Transient from the zero-supply operating point settles below the DC point.** The supply_ramp bench starts from the operating point at zero supply, and its ramps settle 0.47 mV (slow_cold), 0.67 mV (typical) and 0.94 mV (fast_hot) below the DC operating point at the end of the run, flat over the last 30 us. Comparing every node of the two solutions at typical (scratch run) shows the whole string shifted by 0.67 mV while VR1 moved by only 7 uV, so the string-to-R1 ratio differs by 0.045%. This is the same effect as in the trim's power-up, where the rppd bodies leak a few pA. A start with uic avoids it, but at -40 C uic leaves pg at -1.3 V and vtemp at -0.4 V in the first step with nothing powered, which the row would read as an excursion below vss, so the bench keeps the zero-supply operating point and the 1.25 mV band holds the gap.

**Off state of the wake deck.** The wake deck applies the supply as a step at time 0 (uic). At slow_cold that step leaves va at -0.57 V, held by the npn's collector-substrate junction, and vb at 0.40 V, because the error amplifier's tail starts near the supply and pulls both inputs down through the pair's gate capacitance as it falls, and at -40 C no leakage restores them before en at 10 us. About 12 us of the 40.7 us wake without an assist was va's climb from there. A scratch copy of the deck that ramps the supply in 1 us left va at +0.43 V and vb at -0.15 V instead, and woke in 19.9 us without an assist. Neither is the settled off state. The deck keeps the step, which is the slower case, and the wake assist is sized for it.

**KLU on en edges.** With the wake assist's 4u discharge devices, the wake deck at fast_hot stopped with 'timestep too small' 31 ns into its en edge, and the startup deck at slow_cold 22 ns into the edge that ends the 0.5 us en pulse, both with KLU (signoff sim, schematic). The default sparse solver runs both, and the wake deck at fast_hot took 71 s instead of 90 s. The wake and startup decks use it. supply_ramp and the trim decks still use KLU.

**Re-enable after a few microseconds off.** The startup deck first held en low for 5 us before raising pd during the wake assist. The transient stopped with 'timestep too small' 30 to 60 ns into that en edge at typical and fast_hot, naming the npn array's first unit, va, nb or the string top, and a release of pd after 8 us high stopped in the same way at typical (signoff sim startup, schematic). A scratch deck with only that sequence stopped at the same point at typical with main's start-up and without the assist's source, at fast_hot with either solver, and at typical with a 50 ns maximum step, a 1 us edge, itl4 at 50 and 200, gmin at 1e-11 and trapezoidal integration. With abstol at 1e-10 it passed that edge but stopped on the supply ramp at typical and slow_cold. The cause is not found. The deck now holds en low for 20 us and pd high for 1 us, which runs at every corner, as does pd held high for 20 us.

**npn timestep stops after the wake assist.** The first CI run with the wake assist (commit 660f3cb) stopped the trim's power-up transient at typical 1 us into the run, and the 10 us supply ramp at slow_cold 3.5 us into the run, both with 'timestep too small' on the npn array's first unit and KLU. Every other run passed. With the trim's step cut from 0.2 us to 50 ns, and with the supply ramp's largest step cut from 50 ns to 20 ns on ramps of 10 us and shorter, both decks ran through with KLU (scratch copies of the two CI decks). The sparse solver alone ran the power-up but not the ramp. To pay for the finer steps, the ramp bench settles over 40 us after the supply arrives instead of 60 us, since every ramp settled within 22 us.

## Layout

**Dummy ring in the npn array's netlist.** The drawn array has a ring of 72 dummy units with every pin on vss, and they were first added to the schematic as well. In the macro, npn_dvbe then took 213 s at typical (Newton and source stepping failed, and the transient fallback found the point) and 111 s at fast_hot (source stepping), against 8 s without them, for the same dVBE/T (signoff sim npn_dvbe on the schematic). A single npn13G2 with its junctions below about 0.3 V fails Newton in ngspice at 27 C and at 125 C, whatever the tolerances, iteration limit or gmin (scratch single-unit decks), because the VBIC model starts every junction at its critical voltage. LVS drops shorted dummies, so the schematic has no dummies, and the netlist that the macro simulates leaves them out (scripts/npn_array_netlist.py on Magic's extraction). The array's own configuration simulates Magic's netlist with the dummies, which converges with current sources on both diodes.

**Self-heating back in the extracted array.** Magic's netlist drops the selft=0 that every schematic unit carries. With it, npn_dvbe at fast_hot found no operating point in 280 s, and with selft=0 restored it converged by Newton in 7.5 s with the schematic's 186.87 uV/K (scratch runs of signoff's deck on the edited netlist). The same script restores selft=0 on every unit.

**va and vq2 straps facing each other.** With the same strap order in every row, the va strap of one row faced the vq2 strap of the next, 1.9 um away, and va to vq2 read 70.8 fF (signoff extract). Odd rows now swap the two straps, so facing straps carry the same net, and the coupling is 29.0 fF.

**Magic's PSD warnings over the kit cell.** The ring ties of each unit are painted in the top cell over the read-only npn13G2 ring, and Magic reports 719 "parent and child disagree" entries. The written GDS keeps both shapes and the kit's deck checks the merged layers, so the warnings are left in place.

**LU.a in the first pair layout.** The first pair had 50 um fingers in two rows with n-well ties only in the outer ring, and the kit's deck found 16 LU.a errors (P+ more than 20 um from an n-well tie). An n-well tie column now stands between every two-finger group, which also allowed one row of 100 um fingers and cut the pair's extracted devices from 76 to 53.

**rppd without EXTBlock.** Magic writes rppd without EXTBlock (111/0). The script adds it through the top cell's MASKHINTS_EXTBLOCK property, whose coordinates are in the current units (microns). The first values were in internal units, the GDS had no EXTBlock, and LVS found no resistors.

**Unequal neighbours in the pair.** With every half of the pair drawn in the same orientation, s1 coupled 71 fF to vdd against 59 fF for s2, and tail coupled 6.1 fF to s2 against 0.9 fF to s1 (signoff extract). The row is now ordered so that every half of one side meets the same neighbours as its partner, and the couplings are equal.

**Core-loop margin with the extracted pair.** Magic's IHP rules count every gate area in its poly capacitance as well, so the extracted pair adds about 0.74 pF to each input and 0.28 pF to d1 on top of the model's gate capacitance, and o1 carries 107 fF against the 20 fF estimate. The core loop's margin at fast_hot fell from 57.0 to 55.7 degrees (signoff sim core_loop, extracted pair and array). A nulling resistor of 0.5u x 155u or 0.5u x 210u gave 55.4 and 54.6 degrees (scratch runs), so the 180 um resistor stays at its best value.

**Pair tracks short of the outer groups.** The pair's Metal3 tracks stopped 12 um inside each row end, which suited the 10 um end dummies. With the 5 um pair the outer groups moved 5 um outwards, their outer strips missed the tracks, and LVS found four unmatched nets. The tracks now stop 7 um inside each row end.

**R1 joined through via stacks.** The first drawn string interleaved R1's four units with string columns and joined them on Metal3, so every R1 head carried one Via1 and one Via2 cut. R1's path then held 16 cuts, about 144 ohm at the kit's 9 ohm a cut (Magic's extraction figures), which is 0.65% of R1 and about -0.9 C at 125 C by hand, against 0.20 C for all series wiring in the error budget. R1's units now sit side by side at the string's centroid and join head to head on Metal1 like the string's own links, so only the vb and vq2 leads carry cuts (6 Via1 and 9 Via2 each, 9.0 ohm for the whole path, DR28 in the design review). The string lost its four Metal2 hops over R1 at the same time.

**Floating resistor bodies in the string's netlist.** Magic gives each rppd body a net of its own that touches only capacitors, and signoff ties each such net to ground through 1e15 ohm. With its 959 body nets the first drawn string took 70 s for one operating point of the ratio deck at typical, against 0.96 s with each body joined to a head (ngspice on one core). scripts/gain_string_netlist.py now joins each body net to a head of its own resistor, and a dummy's body to vss, before the macro simulates the string.

**Guesses on the string's inner nets.** The first CI run with the drawn string and mirror (commit c92f65a) took 295 core-minutes for the macro's sign-off, against 184 before, and trim_range alone 64 minutes of CPU. Each operating point of the macro took 12 to 13 s instead of about 4 s with the schematic string (ngspice on the run's deck with three codes, 16 Newton iterations), and almost all of it was matrix load time. ngspice clears the matrix row of every net that a .nodeset names in each iteration that holds the guesses, and the generated guesses named every inner net of the string and the npn array, about 1,600 and 580 of them. With those left out an operating point took about 3 s, trim_range at typical 4.8 minutes against 17.9, and the next CI run (commit 8b11332) took 181.4 core-minutes. The trim's own decks had already dropped those nets from their guesses.

**Wake bench probe on a renumbered device.** The wake bench read the core current as the drain current of MP2's upper device (@n.xdut.xcore.xmirror.xmp2u...). Magic's netlist of the drawn mirror numbers its devices afresh, so the vector did not exist and ngspice voided the run at slow_cold (signoff sim of the wake bench, extracted mirror). The bench now reads the drop across R1, the current into the Q2 branch, as a share of its final value, and prints assist_core_pct in place of the two currents in µA.

**Parallel guess builds.** Two `make build/nodeset/...` runs started at once rebuilt the netlists together, and trim_mux was lost. Build the netlists first, or use `make all`, which orders them.

## Model and datasheet

**Power-down operating point.** A DC operating point with en low converges at no corner, because every npn13G2 then carries no current. The model bench reads the power-down current from short transients from rest, averaged over 50 to 60 us as the powerdown deck does.

**Start of the power-down transients.** A supply step with uic, as in the powerdown deck, failed its first time point at ff and -40 C, and a 10 us supply ramp failed at ss and -40 C. A 1 us ramp starts at every corner.

**Supply points at ss.** At ss no operating point converged at 3.6 V from the 3.0 V guesses, at -40 or 27 C, whether by a DC sweep of the supply in 0.1 V or 0.05 V steps or with the sweep placed first. The model bench reads the supply sensitivity from a transient supply step from the operating point, as the supply_shift deck does.

**String-ratio fit at slow_cold.** The least-squares fit of the head and body shares through three temperatures never met a step tolerance of 1e-12 at slow_cold. It stops at 1e-9, far below the figures' resolution.

**numpy numbers in the trim procedure.** The yield draws passed numpy floats into the production trim, whose report strings then failed. Parameters and draws are converted to plain floats first.

**Datasheet reruns without PSP models.** The plot script gave ngspice a relative SPICE_USERINIT_DIR, which no longer pointed at the .spiceinit with the osdi lines once ngspice ran inside the copied folder. The script passes an absolute path.

**Error plot over 100 kB.** 180 semi-transparent curves made a 102 kB PNG. The plot is reduced to a 128-colour palette before saving, which gives 29 kB.

**Fast_hot clamp written as a head error.** The datasheet and README said that a fast_hot chip clamps only with heads more than about 4% high, or 10% off with a 2 sigma npn draw, because the lowest of the 20 fixed draws computed code 5 (CI run of 8b11332). The fast_hot draw of the CI run of d81eb28 that failed error_after_trim (balance units above) had nominal heads, and the documents called it only "one new draw that clamped". The cause is the mean shift of the kit's rppd mismatch (Trim codes clamp at fast_hot, above), which the model's yield draws, centred on the nominal chip, leave out as well. The documents now claim ±3 C only for a chip that passes the trim, write that draw as failing, withdraw the head-error sentences, and say that the model's fast_hot yield is overstated and that model and transistors both leave out the balance units.
