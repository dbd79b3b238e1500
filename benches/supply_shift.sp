* VTEMP shift over supply
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
.include code_mid.spice

* Step the supply through 3.0, 3.3 and 3.6 V with en following it, and read each plateau once settled.
* A transient is used because an operating point at -40 C falls back to an unsettled transient op.
vsup vsup_src 0 dc 0 pwl(0 0 10u 3.0 120u 3.0 130u 3.3 180u 3.3 190u 3.6 240u 3.6)
ven en_src 0 dc 0 pwl(0 0 10u 3.0 120u 3.0 130u 3.3 180u 3.3 190u 3.6 240u 3.6)
vpd pd_src 0 dc 0

* corner supply, read by the control block
vcorner corner_supply 0 dc {vdd}
rcorner corner_supply 0 1meg

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
* Start from rest with uic at -40 C, where the operating point at zero supply fails, and from an operating point elsewhere, where uic fails its first step.
if @vcorner[dc] lt 3.15
  tran 0.1u 240u 0 20n uic
else
  tran 0.1u 240u 0 20n
end
meas tran vtemp_30 avg v(vtemp) from=110u to=120u
meas tran vtemp_33 avg v(vtemp) from=170u to=180u
meas tran vtemp_36 avg v(vtemp) from=230u to=240u
let vtemp_hi = vtemp_30
let vtemp_lo = vtemp_30
if vtemp_33 gt vtemp_hi
  let vtemp_hi = vtemp_33
end
if vtemp_36 gt vtemp_hi
  let vtemp_hi = vtemp_36
end
if vtemp_33 lt vtemp_lo
  let vtemp_lo = vtemp_33
end
if vtemp_36 lt vtemp_lo
  let vtemp_lo = vtemp_36
end
let shift_mv = (vtemp_hi - vtemp_lo) * 1e3
.include core_check_end.spice
if core_on
  print shift_mv
else
  echo "core is off at the end of the run; no figure"
end
.endc
.end
