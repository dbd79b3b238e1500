"""Production trim of the derating thermometer."""
