* ADC acquisition from both ends of the hold capacitor
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer

* Copy of macro_fixture.spice with the ADC switch's gate driven, because the fixture ties it to vdd.
* Keep the two in step.
.include ../cells/ptat_core.spice
.include ../cells/derating_thermometer.spice
rsup vsup_src vdd 2
vgnd vss 0 dc 0
ren en_src en 1k
rpd pd_src pd 1k
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xadc_switch vtemp adc_gate adc vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_hold adc vss cap_cmim w=36.5u l=36.5u
.include nodeset.spice

vsup vsup_src 0 dc {vdd}
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0

* Close the switch at 1 us with a 1 ns edge through the host's 1 kohm driver
vadc_gate adc_gate_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
radc_gate adc_gate_src adc_gate 1k

* Hold the previous sample on the open switch: 0 V, then vdd in the second run. The operating point
* holds adc at that level, so the buffer starts settled on its own output with the switch open.
.param hold_level=0
.ic v(adc)={hold_level*vdd}

.save v(vtemp) v(adc) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y)

* Read the settling against the buffer's own level just before the switch closes, and
* check that the capacitor ends within 0.1 mV of it, far inside the 1.25 mV band.
* A 20 ns step reads within 4 ns of a 10 ns step at typical and slow_cold, in 40% less time.
.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
tran 1n 8u 0 20n
meas tran v_open find v(vtemp) at=0.99u
let adc_error = abs(v(adc) - v_open)
meas tran t_low when adc_error=1.25m cross=last
meas tran v_end_low find v(adc) at=8u
let acquire_low_ns = (t_low - 1u) * 1e9
let end_low_mv = abs(v_end_low - v_open) * 1e3
.include core_check_end.spice
let low_ok = core_on & (end_low_mv lt 0.1)
set low_state = "$&low_ok"
set low_ns = "$&acquire_low_ns"

alterparam hold_level=1
reset
.include ../build/nodeset/npn_off.spice
tran 1n 8u 0 20n
meas tran v_open find v(vtemp) at=0.99u
let adc_error = abs(v(adc) - v_open)
meas tran t_high when adc_error=1.25m cross=last
meas tran v_end_high find v(adc) at=8u
let acquire_high_ns = (t_high - 1u) * 1e9
let end_high_mv = abs(v_end_high - v_open) * 1e3
.include core_check_end.spice
let high_ok = core_on & (end_high_mv lt 0.1)

let acquire_low_ns = $low_ns
if $low_state & high_ok
  let acquire_ns = acquire_low_ns
  if acquire_high_ns gt acquire_ns
    let acquire_ns = acquire_high_ns
  end
  print acquire_low_ns acquire_high_ns acquire_ns
else
  echo "core off or capacitor not settled at the end of a run; no figure"
end
.endc
.end
