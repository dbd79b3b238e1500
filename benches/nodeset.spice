* Operating-point guesses for xdut, chosen by the corner's supply

* Each file comes from a power-up transient at its own corner, because an operating point
* seeded from another corner falls back to a slow transient and may land short of the final state.
.if (vdd < 3.15)
.include ../build/nodeset/slow_cold.spice
.elseif (vdd > 3.45)
.include ../build/nodeset/fast_hot.spice
.else
.include ../build/nodeset/typical.spice
.endif
