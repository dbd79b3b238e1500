* Enabled supply current
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc 0 pwl(0 0 10u 0 10.1u {vdd})
vpd pd_src 0 dc 0

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
tran 0.1u 100u uic
let idd = -i(vsup)
meas tran idd_avg avg idd from=90u to=100u
let idd_ua = idd_avg * 1e6
.include core_check_end.spice
if core_on
  print idd_ua
else
  echo "core is off at the end of the run; no figure"
end
.endc
.end
