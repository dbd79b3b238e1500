* Power-up on a supply ramp with en tied to the supply
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
.include code_mid.spice
.param tramp=10u

* Hold the supply at 0 for 1 us, then ramp it to the corner's level in tramp. The dc value gives the
* settled operating point; the transient starts from the ramp's own 0 V.
vsup vsup_src 0 dc {vdd} pwl(0 0 1u 0 {1u + tramp} {vdd})
ven en_src vdd dc 0
vpd pd_src 0 dc 0

* ramp time, read by the control block
vramp ramp_time 0 dc {tramp}
rramp ramp_time 0 1meg

* Nets that the measures and the core check read
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y) i(vsup)
.options klu

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
* settled level from the designed operating point
op
.include core_check.spice
* Step the ramps of 10 us and shorter at 20 ns, because with the wake assist 50 ns stopped at -40 C with
* 'timestep too small' on an npn during a 10 us ramp. Step the 1 ms ramp at 250 ns, where the supply
* moves by 0.025% a step; the timestep control still shortens the step at every edge of the core's own start. At 125 C a 5 us step gave the same figures as
* 50 ns, but at -40 C 5 us and 1 us stop with 'timestep too small' on an npn below 0.6 V of supply.
let tramp = @vramp[dc]
let t_arrive = 1u + tramp
let t_stop = t_arrive + 40u
let t_max = 20n
if tramp gt 10u
  let t_max = 50n
end
if tramp gt 200u
  let t_max = tramp / 4000
end
* Keep what the transient needs as variables: the op plot's vectors go with destroy.
set dc_on_s = $&core_on
let vtemp_op = v(vtemp)
set vtemp_dc_s = $&vtemp_op
set t_arrive_s = $&t_arrive
set t_stop_s = $&t_stop
set t_max_s = $&t_max
destroy all

* Start from the operating point at zero supply. With uic, the first step at -40 C leaves pg at
* -1.3 V and vtemp at -0.4 V with nothing powered, which would read as an excursion.
tran 0.1u $t_stop_s 0 $t_max_s
let dc_on = $dc_on_s
let vtemp_dc = $vtemp_dc_s
let t_arrive = $t_arrive_s

* excursion of vtemp from the start of the ramp
meas tran vtemp_high max v(vtemp) from=1u
meas tran vtemp_low min v(vtemp) from=1u
let vtemp_max_v = vtemp_high
let vtemp_min_v = vtemp_low

* settling against the designed operating point
let settle_err = abs(v(vtemp) - vtemp_dc)
meas tran t_settled when settle_err=1.25m cross=last from=1u
let settle_us = (t_settled - t_arrive) * 1e6
let last_point = length(v(vtemp)) - 1
let settle_error_mv = settle_err[last_point] * 1e3
let idd_end_ua = -i(vsup)[last_point] * 1e6
print vtemp_dc idd_end_ua

.include core_check_end.spice
if dc_on & core_on
  print settle_error_mv settle_us vtemp_max_v vtemp_min_v
else
  echo "the operating point or the end of the ramp is not the designed state; no figure"
end
.endc
.end
