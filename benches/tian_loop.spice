* Loop gain from a voltage and a current injection run (Tian), as control lines
* v1 and i1 come from the voltage run in plot ac1, v2 and i2 from the current run
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1m
meas ac loop_dc_deg find loop_deg at=1m
meas ac crossover_hz when loop_db=0 cross=1
meas ac crossover_deg find loop_deg when loop_db=0 cross=1
let pm_deg = 180 + crossover_deg - loop_dc_deg
