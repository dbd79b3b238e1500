* Wake-up from enable
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc 0 pwl(0 0 10u 0 10.1u {vdd})
vpd pd_src 0 dc 0

* Nets that the measures and the core check read
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y)

* Assist current into o1
.save @n.xdut.xcore.xstartup.xmai.nsg13_hv_pmos[ids]

* The default sparse solver, because with KLU the en edge stopped the transient at fast_hot with 'timestep too small'.
.options sparse

* Start from rest with the supply on (uic), so that the off state needs no operating point, and enable at 10 us.
* Hold the step at 50 ns, because at -40 C the npns fail the timestep control on the en edge with longer steps,
* and the settling crossing on the slow tail moves by 0.1 us between 20 and 100 ns.
.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
tran 0.1u 160u 0 50n uic
meas tran vfinal find v(vtemp) at=160u
let vtemp_error = abs(v(vtemp) - vfinal)
meas tran t_settled when vtemp_error=1.25m cross=last
let wake_us = (t_settled - 10u) * 1e6

* assist stop, where its current last falls through 0.1 uA, and the core current then
* The drawn mirror's devices are renumbered, so the core current is read as the drop across R1,
* as a share of its final value.
let assist_current = @n.xdut.xcore.xstartup.xmai.nsg13_hv_pmos[ids]
let core_current = v(xdut.vb) - v(xdut.vq2)
let assist_peak = 0
let t_assist_stop = 0
let core_at_stop = 0
meas tran assist_peak max assist_current
meas tran t_assist_stop when assist_current=0.1u fall=last
meas tran core_at_stop find core_current when assist_current=0.1u fall=last
let assist_stop_us = (t_assist_stop - 10u) * 1e6
let core_final = core_current[length(core_current) - 1]
let assist_core_pct = 100 * core_at_stop / core_final

.include core_check_end.spice
if core_on
  print wake_us
else
  echo "core is off at the end of the run; no figure"
end

* A failed measure leaves the zero above, so an assist that never fired or never stopped gives no figure.
if core_on & (assist_peak gt 1u) & (t_assist_stop gt 10u)
  print assist_stop_us assist_core_pct
else
  echo "assist did not fire and stop; no assist figures"
end
.endc
.end
