* Output buffer open-loop gain at an input level vin
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp vinp dt_buffer_open
.include loop_probes.spice
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0
.param vac=1 iac=0
.param vin=1.5

* Drive the buffer input through about the mux's on-resistance
vvin vin_src 0 dc {vin}
rvin vin_src vinp 100k

* Guess the buffer's nets from vin, because the corner's guesses hold the pair's sources near the tap
* level and leave vinp, vinn and vtemp out, and from there Newton fails at 1.12 V and the operating
* point falls back to the transient. The sources are guessed 0.1 to 0.3 V below their level, where
* Newton converged at every corner and both levels, and failed from 60 mV above it at slow_cold.
.nodeset v(vinp)={vin} v(xdut.vinn)={vin} v(vtemp)={vin} v(adc)={vin} v(xdut.xbuffer.xcmiller.1)={vin}
.nodeset v(xdut.xbuffer.tail)={vin-1.0} v(xdut.xbuffer.plus_mid)={vin-0.9} v(xdut.xbuffer.minus_mid)={vin-0.9}

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let core_on = core_on & (abs(v(vtemp) - v(vinp)) lt 5m)
set core_state = "$&core_on"
ac dec 10 1 1meg
let gain = v(vtemp) / (v(vinp) - v(xdut.vinn))
let gain_db_curve = db(gain)
meas ac gain_db find gain_db_curve at=1
if $core_state
  print gain_db
else
  echo "core is off; no figure"
end
.endc
.end
