* Error amplifier open-loop gain in the running core
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp dt_core_probe
.include loop_probes.spice
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0
.param vac=1 iac=0

* The probe drives pg in series, so the amplifier keeps its own load and its corner's input common mode.
.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let core_on = core_on & (abs(v(vtemp) - v(xdut.tap)) lt 5m)
set core_state = "$&core_on"
ac dec 10 1 1meg
let gain = v(xdut.xcore.pga) / (v(xdut.vb) - v(xdut.va))
let gain_db_curve = db(gain)
meas ac gain_db find gain_db_curve at=1
if $core_state
  print gain_db
else
  echo "core is off; no figure"
end
.endc
.end
