* dVBE/T of the npn array in the running core
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0

* Read the simulator temperature as a voltage
btemp temp_c 0 v = temper

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let dvbe_per_k_uv = (v(xdut.va) - v(xdut.vq2)) / (v(temp_c) + 273.15) * 1e6
let temp_c_read = v(temp_c)
print temp_c_read
if core_on
  print dvbe_per_k_uv
else
  echo "core is off; no figure"
end
.endc
.end
