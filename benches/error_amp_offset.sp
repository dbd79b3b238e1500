* Error amplifier input offset in the running core
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0

* The loop holds the amplifier at balance, so vb - va is its offset referred to the input.
.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let vos_mv = (v(xdut.vb) - v(xdut.va)) * 1e3
if core_on
  print vos_mv
else
  echo "core is off; no figure"
end
.endc
.end
