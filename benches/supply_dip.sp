* Supply dip while enabled
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
.include code_mid.spice
vpd pd_src 0 dc 0

* Dip the supply to 1.5 V at 5 us for 10 us, with 1 us edges and en following it
.param vdip = 1.5
vsup vsup_src 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 6u {vdip} 16u {vdip} 17u {vdd})
ven en_src vdd dc 0

* Nets that the measures and the core check read
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y)
.options klu

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
* settled level from the designed operating point
op
.include core_check.spice
set dc_on_s = $&core_on
let vtemp_op = v(vtemp)
set vtemp_dc_s = $&vtemp_op
destroy all

tran 0.1u 77u 0 50n
let dc_on = $dc_on_s
let vtemp_dc = $vtemp_dc_s

* excursion after the supply returns
meas tran dip_high max v(vtemp) from=17u
meas tran dip_low min v(vtemp) from=17u
let dip_max_v = dip_high
let dip_min_v = dip_low

* settling from the end of the rising edge, against the designed operating point
let settle_err = abs(v(vtemp) - vtemp_dc)
meas tran t_settled when settle_err=1.25m cross=last from=17u
let dip_settle_us = (t_settled - 17u) * 1e6
let last_point = length(v(vtemp)) - 1
let dip_error_mv = settle_err[last_point] * 1e3

.include core_check_end.spice
if dc_on & core_on
  print dip_error_mv dip_settle_us dip_max_v dip_min_v
else
  echo "the operating point or the end of the run is not the designed state; no figure"
end
.endc
.end
