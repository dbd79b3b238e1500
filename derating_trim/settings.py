"""Trim and bench numbers."""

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

# Reading and verification
SETTLE_TOLERANCE_V = 0.05e-3
READ_TOLERANCE_V = SETTLE_TOLERANCE_V
SETTLE_READS_MAX = 200
VERIFY_WINDOW_V = 0.5 * V_TARGET / TAP_MID_UNITS + READ_TOLERANCE_V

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
# npn 1 us into the power-up
POWER_UP_STEP_S = 0.05e-6
POWER_UP_STOP_S = 100e-6
SETTLE_WINDOW_S = 20e-6

# Head resistance of every rppd in the gain string, against the kit's
HEAD_SCALE_NOMINAL = 1.0

# Operating-point guesses at the trim point, by process
NODESETS = {"tt": "build/nodeset/typical.spice", "ss": "build/nodeset/trim_slow.spice",
            "ff": "build/nodeset/trim_fast.spice"}

# Guesses left out of the trim decks: the nets inside the resistor string and the thermal and substrate
# nodes inside each npn unit
NODESET_DROPPED = r"xdut\.xstring\..*|xdut\.xcore\.xnpn\.[^.]+\.(t|s1)"

# Linear solver of every trim deck
SOLVER = "klu"

