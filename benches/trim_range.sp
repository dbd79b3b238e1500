* Trim range, step and monotonicity over all 64 codes
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd}
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0

* Decode the trim bits from a swept code
vcode code 0 dc 32
btrim5 trim5_src 0 v = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01))
btrim4 trim4_src 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
btrim3 trim3_src 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
btrim2 trim2_src 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
btrim1 trim1_src 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
btrim0 trim0_src 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let core_on = core_on & (abs(v(vtemp) - v(xdut.tap)) lt 5m)
set core_state = "$&core_on"
* Read every code at its own operating point from the guesses made at code 32. A DC sweep of the code
* at -40 C fails Newton at its first point and at some code steps, and its fallbacks then stop.
* Each reading passes to the constant plot as text, in mV above 1 V so that it keeps 1 uV or better.
setplot const
let readings = vector(64) * 0
let trim_code = 0
while trim_code lt 64
  alter vcode dc = $&trim_code
  op
  let reading = (v(vtemp) - 1) * 1000
  set reading_text = "$&reading"
  set code_plot = $curplot
  setplot const
  let readings[$&trim_code] = $reading_text
  destroy $code_plot
  let trim_code = trim_code + 1
end
let gain = (1 + readings / 1000) / (1 + readings[32] / 1000)
let low_pct = (gain[0] - 1) * 100
let high_pct = (gain[63] - 1) * 100
let steps = (gain[1,63] - gain[0,62]) * 100
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
if $core_state
  print low_pct high_pct step_max_pct step_min_pct
else
  echo "core is off; no figure"
end
.endc
.end
