Design review
=============

The plan was reviewed against the specification before design work, by reviewers who had no part in it and who worked concrete cases through it. The table keeps each case that held, how the plan or the design answers it, and the test or run that covers it. A later reading of the plan raised case R1, and the review of the first circuit raised DR15 to DR21. Status says what the project shows today, from the CI run of commit 0c8c094, in which the npn array and the error amplifier pair are simulated as extracted and every other block as its schematic. The review of the drawn cells raised DR22 and DR23. The CI run of commit f9de04f, which adds the model, gave the same figures for every row of the circuit. The review of the revised plan raised DR24 to DR32, whose status comes from the CI run of commit 86d6ffc unless a row names another run. DR2, DR25 and DR28 also give the drawn mirror and gain string, from the CI run of commit 8b11332.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - DR1
     - The npn13G2 emission coefficient rises with temperature, so dVBE/T runs from 181.6 to 186.6 uV/K over -40 to 125 C. Left alone this is +6.5 C at 125 C after a 27 C trim.
     - high
     - The string is built from short rppd units with about 17% head resistance and R1 from long units with about 2.4%, so R_tap/R1 falls with temperature. The sizes were set by simulating the pair and the real units at the typical corner (0.09 C worst residual after trim).
     - Row npn_dvbe_per_k prints dVBE/T at each corner's temperature. function_typical and function_corners on the trim bench.
   * - DR2
     - A threshold mismatch in the mirror makes a current error that scales with gm/I and does not trim out, about 1.2 C per mV at IC 5.
     - high
     - MP1 to MP3 run at IC 35, each 4 x 30u/10u in series (1200 um2, 0.18 mV sigma between two branches), with a composite upper device. They are drawn as nine series chains in one common-centroid row, with the upper devices split and mirrored between dummies (layout/ptat_mirror.tcl).
     - error_after_trim with 20 samples and the project row error_hot_3sigma. The drawn mirror's own rows give the sigma of MP2's and MP3's currents against MP1's over 20 samples as 0.075, 0.093 and 0.058% and 0.082, 0.103 and 0.063% at typical, slow_cold and fast_hot, against 0.16 and 0.14%, which are 1.2 times the schematic's largest (signoff/ptat_mirror.toml, CI run of 8b11332, extracted).
   * - DR3
     - A 900 um2 pair and a 200 um2 NMOS load give more than the 0.15 mV offset sigma that the error budget allows.
     - high
     - Pair of 2 x 400u/10u a side (8000 um2) at a 6 uA tail. The load (2 x 80u/10u a side) runs at IC 4 with a 46 kohm rppd, 4 um wide, in the source of each output-side device.
     - Row error_amp_offset_sigma (20 samples): 0.130 mV with the extracted pair, missed and pending (CI run of 0c8c094). The same circuit gave 0.103 mV on the schematic's draws, and 60 samples of the extracted netlist give 0.119 mV, so the amplifier sits at the limit. The drawn pair alone with its load meets its own row, 0.089 to 0.101 mV at the three corners (signoff/error_amp_pair.toml, same CI run, extracted).
   * - DR4
     - Two transistors cannot decode both en and pd. en low with pd low left the clamps undriven, and en high with pd high left the core on.
     - high
     - Two static inverters make en_b and pd_b, and every clamp is doubled, one device from each pin. The start-up leak is gated by both pins.
     - powerdown in both off states with vtemp below 10 mV, and startup through every en and pd order and a short en pulse.
   * - DR5
     - Upper devices at IC 0.001 on pg or a Miller node are millimetres wide and take the core loop to about 31 degrees.
     - medium
     - Every upper device on pg or a Miller node is at IC 0.01 or more (MN6U at 0.04, mirror uppers at 0.9).
     - core_loop_phase_margin and wake_up at every corner.
   * - DR6
     - At 125 C the PMOS input pair sees a 0.55 V common mode and its composite stack can leave saturation.
     - medium
     - Pair well at vdd, lower device at IC 0.8, upper at 0.017, NMOS load at IC 1.
     - error_amp_gain at fast_hot, which runs at the common mode of its corner.
   * - DR7
     - pg follows vdd, so the error amplifier's gain sets the supply rejection.
     - medium
     - Two-stage amplifier with composite stages, 112 dB open-loop gain at typical.
     - supply_shift at every corner.
   * - DR8
     - 20 samples at fixed seeds reach only about 2.1 sigma.
     - medium
     - The project adds error_hot_3sigma, the signed error at 125 C and 3.3 V as 3 sigma about the mean of the same samples.
     - error_hot_3sigma at every corner: at most 2.96 C at slow_cold (CI run of 0c8c094, npn array and pair extracted). `make mismatch300`, outside CI, gave a worst error of 1.81 C and a hot 3 sigma of 1.99 C over 300 samples at typical (doc/crossings.md, schematic).
   * - DR9
     - A fault aimed at a sampled row reruns 60 trim runs.
     - medium
     - The planted fault aims at supply_current, which has no samples.
     - The README records the time of one trim run and of the CI run.
   * - DR10
     - The wake budget had no line for the pg capacitance, the string RC or the bias bootstrap.
     - medium
     - Start-up pull of well over 20 uA, crossover near 80 kHz.
     - wake_up and startup_ramp at every corner.
   * - DR11
     - A read at the 1.25 mV wake criterion can be one code off, and a clamped code has no defined action.
     - medium
     - The trim reads after vtemp has settled to 0.05 mV, steps the code once on a miss, and flags a sample as unverified or saturated.
     - Unit tests of the trim procedure, and the trim bench.
   * - DR12
     - A failed operating point silently becomes a short transient, so a figure could come from a dead core.
     - medium
     - Every bench checks that the core is on (dVBE across R1, start-up pull off, tap at its gain) before it prints, and decks carry a full nodeset.
     - The planted fault with swapped error-amplifier inputs, aimed at supply_current.
   * - DR13
     - R1 for 5 mV/K is 29.19 units, not 28.7.
     - low
     - R1 is about 29.5 string units, from the compensation, and the mismatch samples at typical centre on code 30.
     - trim_range and error_before_trim.
   * - DR14
     - The string top does not depend on the code, so MP3 has 0.85 V and the buffer sees up to 2.15 V.
     - low
     - Mirror stack checked at the string top. Buffer input range 1.11 to 2.15 V.
     - buffer_gain at vin = 2.07 V. The crossing run at ff, 125 C and 3.0 V is built (make crossings) and not run yet, and is listed.
   * - DR15
     - The kit draws every npn13G2 instance's area with a 10% sigma whatever its Nx, so one Q1 against eight Q2 units spread the untrimmed gain about 5% sigma, and many of the 20 samples clamped (worst 20.3 C after trim).
     - high
     - Q1 is 32 unit instances and Q2 256, each its own instance (typed out by scripts/gen_npn_array.py), which brings the dVBE spread to about 0.9% sigma. 64 against 512 was tried and set aside with the balance units (Design failures, "Trim codes clamp at fast_hot").
     - error_after_trim and error_hot_3sigma with 20 samples at every corner, and make mismatch300. Met at every corner: worst 2.36 C after trim (slow_cold), 3 sigma of the signed error at 125 C at most 2.96 C (slow_cold), no sample clamped, codes 6 to 59 (CI run of 0c8c094, npn array and pair extracted). 300 samples at typical: worst 1.81 C, no clamp (doc/crossings.md).
   * - DR16
     - Every diode-connected unit leaks about 85 pA into the substrate at 125 C, 0.66% of a Q2 unit's current, which adds about +1.5 C at 125 C after trim.
     - high
     - 224 balance units on va, every terminal on va, so that va and vq2 each carry 256 substrate junctions. With them in the array, npn_dvbe gave 186.39 uV/K at 125 C against 186.85 uV/K without (fast_hot, schematic, operating point by a transient from rest), so the balance works. The units are now in the schematic and drawn as the three rings around the Q1 and Q2 core of a 24 x 22 grid, with 16 vss dummies in its corners. The macro's decks reach its operating point with them when each unit is marked off before the first analysis (DR24), but the sign-off then costs 250 core-minutes, so the simulated macro leaves them out as it leaves out the vss dummies.
     - npn_array_dvbe_per_k and npn_array_balance_correction in the array's own configuration (186.39 uV/K with the units against 186.91 without, at every corner, extracted), and npn_dvbe at fast_hot in the macro (186.38 uV/K with the units in the CI run of d81eb28, 186.87 without). Open and listed in signoff/pending as leakage_balance.
   * - DR17
     - The codes reach -3.73% (code 63) to +4.17% (code 0), and the res corners and the heads move the untrimmed gain, so a chip with heads 10 to 20% low at slow_cold can clamp.
     - high
     - R1 units are 11.57 um long. The nominal typical chip computes code 37, and the 300 mismatch samples at typical centre on code 30.3, because the kit's rppd mismatch model moves every sample's ratio by about 0.6%. This keeps the fast_hot samples and the head runs inside 0 to 63. The trim bench prints code_computed before clamping. Row head_spread trims the nominal chip with every rppd head scaled by 0.9 and 1.1 (rzspec per instance) at every corner.
     - head_spread and error_after_trim at every corner. head_spread is met at every corner, at most 2.00 C after trim (slow_cold, heads x0.9), and no run clamps (CI run of 0c8c094, npn array and pair extracted).
   * - DR18
     - The first cut's error-amplifier offset is 0.27 mV sigma, mostly from its NMOS load, against the 0.12 mV that the error and trim-range budgets need.
     - high
     - The project row's limit is 0.12 mV. The pair alone gave 0.121 mV over the 20 draws, so it doubled to 8000 um2 a side, and the load gained 46 kohm rppd source degeneration, affordable at a 6 uA tail. error_amp_gain holds 116.7 dB at fast_hot, where va is about 0.44 V.
     - error_amp_offset_sigma (20 samples, statistic sigma): 0.130 mV at typical with the extracted pair, missed and pending (CI run of 0c8c094). With mismatch on one group at a time over the same 20 draws, the pair's long devices give 0.071 mV, the load 0.067 mV and the load resistors 0.021 mV (scratch reruns of the CI decks, extracted). Two attempts on the drawn pair failed: twice the pair area took the core loop to 27.8 degrees at fast_hot, and 800u/5u devices met the offset but raised the hot 3 sigma error to 3.02 C at slow_cold (CI run of 8739435), so the pair is back at 400u/10u (Design failures).
   * - DR19
     - At -40 C the operating point came only from ngspice's 10 us transient fallback, so the loop and trim_range benches printed nothing at slow_cold, and the nodeset chosen by the supply made a fast_hot run at 3.0 V read the slow_cold file.
     - medium
     - The first Newton step at ss and -40 C gave NaN inside a device, where off channels leave almost no conductance. The configuration puts 1e12 ohm from every node to ground (rshunt), and Newton from the corner's own nodeset now converges at every corner. The nodeset follows the MOS process that the corner's model section sets, and each crossing corner names its own with op_set. The 150 us transient from rest stays as the fallback, and the core check requires va within 2 mV of vb.
     - Every locked bench at every corner in the CI run, and make crossings (doc/crossings.md). Single-bench runs at slow_cold (signoff sim, schematic) gave buffer_gain 107.5 and 117.4 dB, every trim_range row met and a core-loop phase margin of 73.3 degrees, each by Newton in 3 to 55 s.
   * - DR20
     - wake_up was 52.3 us at slow_cold after the Miller capacitor went to 5.8 pF, and the trim's power-up transient settled 0.85 mV below the DC point.
     - medium
     - The power-up gap came from the deck's starting point (an operating point with en low, reached by source stepping) and is gone with a power-up from rest. The compensation is 10.9 pF with 94 kohm, the second stage runs at 9 uA and the first at 6 uA, so the loop crosses near 150 kHz. Wake-up is set by o1's 0.8 V climb after en, which scales with the Miller capacitor, so the 35 us aim was not reached.
     - power_up_gap (nominal chip, every corner, 0.05 mV), wake_up and both phase margins at every corner: power_up_gap at most 4.7e-5 mV, wake_up 48.4 us at slow_cold, core-loop phase margin at least 55.7 degrees (fast_hot) and buffer phase margin at least 66.9 degrees (CI run of 0c8c094, npn array and pair extracted).
   * - DR21
     - The first signoff took 1608 s on 8 cores, and a later CI machine may have 2 cores, with 120 minutes for the whole of .ci/run.
     - medium
     - Only the nominal run of the trim takes the power-up transient, and sample and head runs read the DC point and sweep only the trimmed code. The trim decks guess only the 188 nets outside the string and the npn units, use KLU and step the supply by 0.3 V, which brings a sample run from about 64 s to 25 s. The node shunts let Newton find the -40 C operating points, which had taken 300 to 1300 s a run through the transient fallback. The startup deck runs at a 100 ns step and the wake deck at 50 ns, both with KLU and only the nets they read.
     - The README's CPU figure: the whole of .ci/run took 107.6 core-minutes of user and system time, and the macro's signoff run 1013 s on 8 cores, in the CI run of commit f9de04f, with the drawn cells extracted and the model bench at three corners.
   * - R1
     - The head share of the rppd units carries the whole curvature correction, and head resistance does not follow the res corners. A lot-to-lot head shift moves the correction and no run varies it.
     - high
     - Measured by overriding rzspec on every rppd instance: -0.054 C per +1% of head resistance at 125 C, so +0.47 C at 90% and -0.61 C at 110% of nominal heads, and up to 1.2 C when stacked with the res corners. No fix yet.
     - Row head_spread runs the trim bench with every rppd head of R1 and the string scaled by 0.9 and 1.1 (head_scale of gain_string), nominal devices, every corner: 1.35 C and 0.62 C after trim at typical (schematic, balance units left out of the array). Met at every corner, 0.63 to 1.96 C (signoff run made before the last CI run, schematic).
   * - R2
     - The kit draws each npn13G2's area with a 10% sigma, so the 1:8 pair's dVBE has an error near 2.7 mV sigma, about 5% of gain, against the ±4% trim range. Many samples clamp at code 0 or 63.
     - high
     - Q1 and Q2 are now 32 and 256 unit instances (DR15).
     - error_after_trim and error_hot_3sigma with 20 samples, met at every corner.
   * - DR22
     - The drawn npn array needs dummies around it, but an npn13G2 that carries no current stops ngspice's Newton solve, so dummies in the simulated netlist turn every operating point into source stepping or a transient (213 s for npn_dvbe at typical against 8 s).
     - high
     - The first drawn array had a ring of 72 dummies with every pin on vss, which LVS drops. The array is now a 24 x 22 grid whose rings hold the 224 balance units and 16 vss dummies (DR16). The macro simulates Magic's netlist of the array with those dummies left out and with selft=0 restored on every unit (scripts/npn_array_netlist.py and its tests), set as the cell's extracted netlist in the macro's configuration. The array's own configuration simulates Magic's netlist as it is.
     - signoff run of signoff/ptat_npn_array.toml: DRC and LVS pass and npn_array_dvbe_per_k reads 186.91 to 186.94 uV/K at 125 C at the three corners (CI run of 0c8c094, extracted). npn_dvbe in the macro reads the schematic's 181.39, 183.41 and 186.87 uV/K (same run).
   * - DR23
     - Magic's extraction of the pair adds about 0.9 pF to each input and 0.49 pF to d1, of which about 0.74 pF and 0.28 pF duplicate the model's gate capacitance, and o1 carries 107 fF against the schematic's 20 fF estimate. The core loop has least margin at fast_hot.
     - medium
     - The pair's halves are ordered so that both sides see the same neighbours, and the nulling resistor was rechecked on the extracted netlist (0.5u x 155u and 0.5u x 210u gave 55.4 and 54.6 degrees against 55.7 degrees at 180u, scratch runs). No change to the compensation.
     - core_loop_phase_margin at every corner: 60.6, 65.8 and 55.7 degrees at typical, slow_cold and fast_hot, and wake_up 48.4 us at slow_cold (CI run of 0c8c094, npn array and pair extracted).
   * - DR24
     - With the balance units in the macro at fast_hot, Newton, gmin and source stepping all fail, also with guesses made with the units. The transient operating point works but takes about 4 minutes a solve, and the trim and trim_range need about 280 fresh operating points at fast_hot.
     - high
     - Three attempts (Design failures). Guesses on the units' internal nodes do not reach ngspice, which ignores names with #. The transient operating point takes 374 s of CPU a solve at fast_hot. Marking each unit off before the first analysis (`alter @q...[off]=1`, scripts/gen_npn_off.py) starts it at zero junction bias and converged by Newton in every bench at every corner, with the iteration counts unchanged, but the 224 extra VBIC instances took the macro's sign-off to 250 core-minutes and stopped the powerdown transient at fast_hot. The units stay out of the simulated macro, and every deck keeps the zero-bias lines, which are empty while they are out.
     - Pending row leakage_balance with the figures of the CI run of d81eb28, in which every row ran with the units: npn_dvbe 186.38 uV/K at fast_hot, worst of 20 after trim 0.51, 0.87 and 1.16 C apart from one fast_hot draw that computed code -8, was clamped at 0 and read 3.36 C, failing error_after_trim, and 250 core-minutes for the macro's signoff run (14961 s user, 70 s system).
   * - DR25
     - A drawn gain string has no head_scale on Magic's .subckt line, and R1 drawn as eight segments carries 16 heads instead of 8 (514 ohm, 2.3%, 18 codes).
     - high
     - Drawn (layout/gain_string.tcl). Every unit is its own body between contacted heads, and R1's four 11.50 um units are whole, side by side at the string's centroid. scripts/gain_string_netlist.py writes head_scale on the extracted cell and rzspec = 35e-6*head_scale on every rppd, leaves out the shorted dummies, and fails unless it finds exactly 831 units of 0.545 x 1.33 um and 4 of 0.545 x 11.50 um, R1 as one chain from vb to vq2, and tap k exactly 768 + k units above vss.
     - head_spread at every corner on the extracted string: at most 1.94 C (CI run of 8b11332). tests/test_gain_string_netlist.py feeds the filter R1 split into eight 5.75 um units, R1 of five units, a missing unit, a shorted unit and a tap on the wrong unit, and each must fail. The string's own row tap32_to_r1_error_pct (signoff/gain_string.toml) catches its planted shorted unit, which LVS passes.
   * - DR26
     - A wake assist that holds o1 at a replica level never releases, one that raises the tail while the loop closes costs margin at fast_hot, and one re-armed through a slow RC does not fire after a 200 ns en pulse.
     - high
     - A wake assist in the start-up leaf. A supply gated by en and pd (two series PMOS, like the clamps) charges a window node through 0.9 Mohm of rhigh into a 52 um square cmim, and a PMOS switched by that window feeds about 6 uA into o1 through a 0.6u/6u limiter until the window nears the supply. en low or pd high empties the window through two 4u/0.5u NMOS in under 50 ns. Nothing holds o1 at a level, no latch is used, and once the window is full the assist carries no current.
     - wake_up and wake_up_stretch at every corner: 13.7, 17.2 and 13.1 us at typical, slow_cold and fast_hot, with the assist stopping 6.6, 8.7 and 4.4 us after en and the core then at 1.9, 2.0 and 4.1 uA in one branch. The startup bench returns within 1.25 mV after a 0.2 us en pulse and after pd raised during the assist, and the window empties in 21.6 to 21.8 ns. core_loop_phase_margin 62.1, 66.9 and 56.9 degrees (CI run of b9e2e46, npn array and pair extracted).
   * - DR27
     - The 2.0 C stretch budget closed only at slow_cold, and the leakage balance moves fast_hot by about -1.0 C at 125 C.
     - medium
     - The 125 C spread at slow_cold was split by mismatch group over the row's 20 draws (Design failures, hot-end error split by mismatch group): the error amplifier's pair and load give 0.81 C of 3 sigma, the mirror 0.33 C, the buffer 0.16 C and the npn array, R1 and the string together under 0.07 C, and the code's rounding up to 0.25 C. The random lines other than the offset (0.37 C) are already below the budget's 0.8 to 1.0 C, so no group was cut. The mean carries the unbalanced leakage while the balance units are out of the simulated macro (DR24). With them (CI run of d81eb28) the nominal chip's error at 125 C was -0.17, +0.39 and -0.80 C at typical, slow_cold and fast_hot, so the 3 sigma bounds would sit near +1.23 C at slow_cold (that run) and near -1.75 C at fast_hot (its nominal -0.80 C less the 0.95 C of 3 sigma in the CI run of 86d6ffc). Raising the error at 125 C by about 0.26 C, for example with string units about 1.37 um long and R1 lengthened to keep the gain, would balance them near 1.5 C. The head share was not re-centred, because the macro's rows do not yet simulate the balance units that it would be centred for.
     - error_after_trim_stretch and error_hot_3sigma at every corner: error_after_trim_stretch missed at slow_cold (2.29 C) and met at the other corners, error_hot_3sigma met (0.78 to 2.62 C at slow_cold), CI run of 86d6ffc without the balance units. With them (CI run of d81eb28) the worst of 20 was 0.87 C at slow_cold and its signed error at 125 C -0.21 to 1.23 C. Pending row error_stretch.
   * - DR28
     - Wiring resistance in series with R1 and the string links is not extracted. A 200 um Metal2 route to R1 is 35 to 41 ohm, about -0.2 C at 125 C.
     - low
     - R1's units join head to head on Metal1 with no via, and only the vb and vq2 leads carry cuts. String links are Metal1 jumpers straight on the heads. The va and vq2 routes to the array belong to the macro's floorplan, which is not drawn yet.
     - Worked from the drawn gain string with Magic's extraction figures (Metal1 110 mohm/sq, Metal3 88 mohm/sq, 9 ohm a via cut). R1's path from the vb pin to the vq2 pin holds three Metal1 jumpers of 4.35 squares (1.4 ohm) and two leads of 6 Via1 cuts, 9 Via2 cuts and 14.2 squares of Metal3 (7.6 ohm), 9.0 ohm in all, about -0.05 C at 125 C. The string holds 675 jumpers of 4.35 squares and 154 row links of 2.2 squares, and one Metal1 crossing under R1 of 105.5 squares, 372 ohm over 831 units or 0.45 ohm a unit, about +0.08 C. The line is therefore about +0.03 C against the budget's 0.20 C, before the macro's va and vq2 routes.
   * - DR29
     - On a supply ramp of 1 us or faster with en tied to the supply, the macro settled in a second state with pg at 0.45 V, vtemp at 3.22 V and 484 uA, because pb followed pg down and the tail and second-stage load grew with the core current.
     - high
     - The pb chain sinks through a Widlar stage (MN2 20 times MN1 over about 172 kohm), so pb grows only with the logarithm of the core current. A DC sweep of pg forced by a source at every corner finds a single crossing, at the designed point (Design failures, "Second stable state on fast supply ramps").
     - Rows supply_ramp_settling (ramps of 100 ns, 1 us, 10 us, 100 us and 1 ms) and supply_dip_settling at every corner, with the core check: every ramp ends in the designed state, 0.67, 0.47 and 0.95 mV from the operating point at typical, slow_cold and fast_hot (Design failures, "Transient from the zero-supply operating point"), and the dip ends within 0.004 mV (CI run of b9e2e46, schematic with the array and pair extracted). The vtemp overshoot on ramps of 10 us and shorter is in the pending list (supply_ramp_vtemp_high).
   * - DR30
     - A 0.3 V supply step with 50 ns edges moves vtemp by 0.5 to 1.2 V for 12 to 21 us, because pg does not follow vdd at high frequency.
     - medium
     - Not fixed. The Miller capacitor holds pg at about 1/gm6 to vss, so a capacitor from pg to vdd would need about 100 pF (3 and 10 pF changed nothing and cost margin). The recovery and the glitch are reported rows and datasheet figures.
     - Rows supply_step_recovery and supply_step_glitch at every corner, with the core check: recovery 14.2, 16.8 and 11.5 us and glitch 1016, 683 and 1121 mV at typical, slow_cold and fast_hot (CI run of b9e2e46).
   * - DR31
     - The integrated output noise at the hold capacitor is 0.56 to 0.77 mV rms, and the trim takes one read once two reads agree within 0.05 mV, so the code carries about 0.4 C at 3 sigma.
     - medium
     - The trim reads in blocks of 128 until the means of two successive blocks agree within 0.44 mV (0.05 mV plus four standard errors of their difference), takes the mean of those 256 reads, and fails a chip whose reads scatter by more than 1 mV rms. At the worst corner's 0.78 mV this leaves 0.039 C at 3 sigma at 125 C. A simulated chip, which has no noise, is read as before.
     - Rows output_noise and output_noise_temperature: 663, 575 and 782 uV rms (0.133, 0.115 and 0.156 C) at typical, slow_cold and fast_hot, an estimate from .noise (CI run of b9e2e46). The procedure's tests trim 200 chips with seeded noisy reads of 0.78 mV rms and fail a chip with ten times that noise. The noise below 1 kHz does not average over the reads (Known limits in the datasheet).
   * - DR32
     - The nominal chip computes code 24 at fast_hot and 48 at slow_cold, and mismatch spreads the code by about 10 codes sigma, against a 64-code range. The model's trim yield is 97.3% at slow_cold.
     - medium
     - R1 units of 11.50 um instead of 11.57 um centre the nominal chip at codes 32, 43 and 19. A 0.133% step with R1 as 16 units, and the array as 64 and 512 units, were evaluated in the model's draws (Design failures, trim yield short of 99.9%). The npn array gives most of the code's spread over the 20 draws at slow_cold (8.4 of 7.9 codes sigma, the two correlated).
     - model_trim_yield at every corner: 100, 99.44 and 99.56% at typical, slow_cold and fast_hot (CI run of 86d6ffc, model), short of 99.9% at slow_cold and fast_hot, pending row trim_yield. The 20 samples compute codes 15 to 43, 25 to 54 and 2 to 30, none clamped. make mismatch300 at typical (commit eb482e4) clamped none of 300 samples, codes 7 to 48, and gave 1.90 C for the 3 sigma of the signed error at 125 C (doc/crossings.md).
