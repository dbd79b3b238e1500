* VTEMP shift over supply
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0

* Both sweeps start at the corner's own supply, where the nodeset holds, and walk outwards.
.control
op
.include core_check.spice
let core_on = core_on & (abs(v(vtemp) - v(xdut.tap)) lt 5m)
let supply = @vsup[dc]
set supply_start = "$&supply"

* sweep up, then down
dc vsup $supply_start 3.6 0.05
meas dc vtemp_hi_up max v(vtemp)
meas dc vtemp_lo_up min v(vtemp)
let vr1_up = v(xdut.vb) - v(xdut.vq2)
let vr1_up_min = vecmin(vr1_up)
let vr1_up_max = vecmax(vr1_up)
dc vsup $supply_start 3.0 -0.05
meas dc vtemp_hi_down max v(vtemp)
meas dc vtemp_lo_down min v(vtemp)
let vr1_down = v(xdut.vb) - v(xdut.vq2)
let vr1_down_min = vecmin(vr1_down)
let vr1_down_max = vecmax(vr1_down)

* combine the two sweeps
let vtemp_hi = dc1.vtemp_hi_up
if vtemp_hi_down gt vtemp_hi
  let vtemp_hi = vtemp_hi_down
end
let vtemp_lo = dc1.vtemp_lo_up
if vtemp_lo_down lt vtemp_lo
  let vtemp_lo = vtemp_lo_down
end
let shift_mv = (vtemp_hi - vtemp_lo) * 1e3
let ends_on = (dc1.vr1_up_min gt 0.040) & (dc1.vr1_up_max lt 0.078) & (vr1_down_min gt 0.040) & (vr1_down_max lt 0.078)
if op1.core_on & ends_on
  print shift_mv
else
  echo "core is off in a sweep; no figure"
end
.endc
.end
