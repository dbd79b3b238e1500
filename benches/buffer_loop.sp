* Output buffer phase margin with the ADC load, loop cut at vinn
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp dt_buffer_probe
.include loop_probes.spice
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0
.param vac=1 iac=0

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let core_on = core_on & (abs(v(vtemp) - v(xdut.tap)) lt 5m)
set core_state = "$&core_on"

* run the voltage and the current injection
ac dec 20 1m 100meg
let v1 = v(vtemp)
let i1 = i(v.xdut.vprobe)
alterparam vac=0
alterparam iac=1
reset
.include ../build/nodeset/npn_off.spice
ac dec 20 1m 100meg
let v2 = v(vtemp)
let i2 = i(v.xdut.vprobe)
.include tian_loop.spice
if $core_state
  print loop_dc_db crossover_hz pm_deg
else
  echo "core is off; no figure"
end
.endc
.end
