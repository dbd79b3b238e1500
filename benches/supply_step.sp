* Supply step while enabled
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
.include code_mid.spice
vpd pd_src 0 dc 0

* Step the supply by 0.3 V at 20 us and back at 100 us, with 50 ns edges and en following it.
* The step goes up from 3.0 and 3.3 V and down from 3.6 V, so the supply stays within 3.0 to 3.6 V.
.param vstep = {vdd < 3.45 ? 0.3 : -0.3}
vsup vsup_src 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.05u {vdd + vstep} 100u {vdd + vstep} 100.05u {vdd})
ven en_src 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.05u {vdd + vstep} 100u {vdd + vstep} 100.05u {vdd})

* Nets that the measures and the core checks read
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y)
.options klu

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
tran 0.1u 180u 0 50n

* settled levels before the first edge and at the end of each plateau
meas tran vtemp_start avg v(vtemp) from=10u to=20u
meas tran vtemp_stepped avg v(vtemp) from=90u to=100u
meas tran vtemp_back avg v(vtemp) from=170u to=180u

* glitch after each edge, against the level that it settles to
meas tran vtemp_max1 max v(vtemp) from=20u to=100u
meas tran vtemp_min1 min v(vtemp) from=20u to=100u
meas tran vtemp_max2 max v(vtemp) from=100u to=180u
meas tran vtemp_min2 min v(vtemp) from=100u to=180u
let glitch1_mv = (vtemp_max1 - vtemp_stepped) * 1e3
if (vtemp_stepped - vtemp_min1) * 1e3 gt glitch1_mv
  let glitch1_mv = (vtemp_stepped - vtemp_min1) * 1e3
end
let glitch2_mv = (vtemp_max2 - vtemp_back) * 1e3
if (vtemp_back - vtemp_min2) * 1e3 gt glitch2_mv
  let glitch2_mv = (vtemp_back - vtemp_min2) * 1e3
end

* recovery, from each edge until vtemp stays within 1.25 mV
* An edge whose glitch stays inside the band has no crossing to measure, so it recovers at once.
let recover1_us = 0
let recover2_us = 0
let err1 = abs(v(vtemp) - vtemp_stepped)
let err2 = abs(v(vtemp) - vtemp_back)
if glitch1_mv gt 1.25
  meas tran t_in1 when err1=1.25m cross=last from=20u to=100u
  let recover1_us = (t_in1 - 20u) * 1e6
end
if glitch2_mv gt 1.25
  meas tran t_in2 when err2=1.25m cross=last from=100u to=180u
  let recover2_us = (t_in2 - 100u) * 1e6
end
let glitch_mv = glitch1_mv
if glitch2_mv gt glitch_mv
  let glitch_mv = glitch2_mv
end
let recover_us = recover1_us
if recover2_us gt recover_us
  let recover_us = recover2_us
end

* Require both plateaus to end settled, and the start and the end at one supply to agree,
* which catches a start that had not settled.
meas tran drift1 pp v(vtemp) from=95u to=100u
meas tran drift2 pp v(vtemp) from=175u to=180u
let settled_ok = (drift1 lt 0.25m) & (drift2 lt 0.25m) & (abs(vtemp_start - vtemp_back) lt 0.25m)
print glitch1_mv glitch2_mv recover1_us recover2_us settled_ok

* core on at the end of each plateau
set check_at = 99.9u
.include core_check_at.spice
let core_on_stepped = core_on
.include core_check_end.spice
if core_on_stepped & core_on & settled_ok
  print glitch_mv recover_us
else
  echo "core is off or unsettled after a plateau; no figure"
end
.endc
.end
