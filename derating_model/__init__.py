"""Verilog-A model of the derating thermometer, its characterisation and checks."""
