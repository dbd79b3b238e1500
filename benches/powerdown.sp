* Power-down current in both off states
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice

* en low with pd low up to 60 us, then en high with pd high
ven en_src 0 dc 0 pwl(0 0 60u 0 60.1u {vdd})
vpd pd_src 0 dc 0 pwl(0 0 59.9u 0 60u {vdd})

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
tran 0.2u 120u uic
let idd = -i(vsup)
meas tran idd_en_low avg idd from=50u to=60u
meas tran idd_pd_high avg idd from=110u to=120u
meas tran vtemp_en_low find v(vtemp) at=60u
meas tran vtemp_pd_high find v(vtemp) at=120u
let idd_worst = idd_en_low
if idd_pd_high gt idd_en_low
  let idd_worst = idd_pd_high
end
let vtemp_worst = vtemp_en_low
if vtemp_pd_high gt vtemp_en_low
  let vtemp_worst = vtemp_pd_high
end
let idd_na = idd_worst * 1e9
let vtemp_off_mv = vtemp_worst * 1e3
print vtemp_off_mv
* a reading that is not near 0 V means a clamp is missing; give no figure then
if vtemp_worst lt 10m
  print idd_na
else
  echo "vtemp is not pulled to vss in power-down; no figure"
end
.endc
.end
