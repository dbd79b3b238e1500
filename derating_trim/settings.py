"""Trim and bench numbers."""

import math

KELVIN = 273.15

# Output gain and trim string
GAIN_V_PER_K = 0.005
TAP_BASE_UNITS = 768
TAP_MID_UNITS = 800
CODE_MID = 32
CODE_MIN = 0
CODE_MAX = 63
CODE_BITS = 6

# Trim point
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 3.3
V_TARGET = GAIN_V_PER_K * (TRIM_TEMP_C + KELVIN)

# Reading and verification of a noiseless chip
SETTLE_TOLERANCE_V = 0.05e-3
READ_TOLERANCE_V = SETTLE_TOLERANCE_V
SETTLE_READS_MAX = 200
HALF_STEP_V = 0.5 * V_TARGET / TAP_MID_UNITS
VERIFY_WINDOW_V = HALF_STEP_V + READ_TOLERANCE_V

# Averaged reads of a noisy chip
# The output noise of one read, 0.78 mV rms at fast_hot (the datasheet's Sampling with the host ADC), is
# 0.156 C at 27 C and 0.207 C at 125 C, where a gain error scales by 398.15 / 300.15. Two blocks of 128 reads
# take 3 sigma at 125 C to 3 x 0.207 / sqrt(256) = 0.039 C, and a chip keeps within 0.05 C up to 1.0 mV rms.
READ_NOISE_V = 0.78e-3
READ_NOISE_MAX_V = 1.0e-3
READ_BLOCK = 128

# Block means that agree within four standard errors of their difference
SETTLE_SIGMAS = 4
AVERAGED_SETTLE_TOLERANCE_V = SETTLE_TOLERANCE_V + SETTLE_SIGMAS * READ_NOISE_V * math.sqrt(2 / READ_BLOCK)

# Widen the verify window by 3 sigma of the averaged read. With the noiseless 0.05 mV, noise alone steps a
# chip near the edge of the window and can then leave it unverified.
AVERAGED_READ_TOLERANCE_V = 3 * READ_NOISE_V / math.sqrt(2 * READ_BLOCK)
AVERAGED_VERIFY_WINDOW_V = HALF_STEP_V + AVERAGED_READ_TOLERANCE_V

# Stop after eight blocks, which take about 10 ms at the 10 us spacing that the averaging needs and leave six
# blocks for settling
AVERAGED_READS_MAX = 8 * READ_BLOCK

# Error grid after trim, swept out from the trim point in each direction
SWEEP_RANGES_C = ((27.0, 125.0, 14.0), (27.0, -40.0, -13.4))
SWEEP_TEMPS_C = (-40.0, -26.6, -13.2, 0.2, 13.6, 27.0, 41.0, 55.0, 69.0, 83.0, 97.0, 111.0, 125.0)
SWEEP_SUPPLIES_V = (3.0, 3.3, 3.6)
HOT_TEMP_C = 125.0
HOT_VDD_V = 3.3

# Supply steps away from the trim point, at 27 C and over the start of a sweep
SUPPLY_STEP_V = 0.3
SUPPLY_RAMP_C = 13.4

# Largest distance between vtemp and the selected tap at a swept point
TAP_MATCH_V = 5e-3

# Power-up transient
EN_DELAY_S = 1e-6
EN_EDGE_S = 100e-9
# 50 ns, because with the wake assist a 0.2 us step stopped at typical with 'timestep too small' on an
# npn 1 us into the power-up (20 ns with the 224 balance units simulated)
POWER_UP_STEP_S = 0.05e-6
POWER_UP_STOP_S = 100e-6
SETTLE_WINDOW_S = 20e-6

# Head resistance of every rppd in the gain string, against the kit's
HEAD_SCALE_NOMINAL = 1.0

# Operating-point guesses at the trim point, by process
NODESETS = {"tt": "build/nodeset/typical.spice", "ss": "build/nodeset/trim_slow.spice",
            "ff": "build/nodeset/trim_fast.spice"}

# Control lines that start every idle npn unit at zero bias, written by scripts/gen_npn_off.py
NPN_OFF = "build/nodeset/npn_off.spice"

# Guesses left out of the trim decks: the nets inside the resistor string and the thermal and substrate
# nodes inside each npn unit
NODESET_DROPPED = r"xdut\.xstring\..*|xdut\.xcore\.xnpn\.[^.]+\.(t|s1)"

# Linear solver of every trim deck
SOLVER = "klu"

