* Output noise at the ADC hold capacitor
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice
vsup vsup_src 0 dc {vdd} ac 1
.include code_mid.spice
ven en_src 0 dc {vdd}
vpd pd_src 0 dc 0

* ngspice's devices make no noise in a transient, so the noise that one sample freezes on the hold
* capacitor is estimated by .noise of the enabled macro with the switch closed. The band runs from
* 1 Hz, a host that reads at least once a second, to 1 GHz, far above the buffer's loop (about 1 MHz)
* and the pole of the switch and the hold capacitor (about 50 MHz). At typical 95% of the noise power lies
* between 1 kHz and 1 MHz, so a decade more or less at either end moves the figure by under 0.1%.
.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
op
.include core_check.spice
let core_on = core_on & (abs(v(adc) - v(xdut.tap)) lt 5m)
set core_state = "$&core_on"

* Keep each device's spectrum, so that the switch's own noise can be checked
noise v(adc) vsup dec 20 1 1g 1
setplot noise1
let switch_low = vecmin(onoise_n.xadc_switch.nsg13_hv_nmos)
setplot noise2
let noise_uv_rms = onoise_total * 1e6
let noise_c_rms = onoise_total / 5m

* Give no figure if the switch's noise is negative or nan at any frequency, which some kits' MOS
* models give a fully-on switch and which makes the total read low
if $core_state
  if (noise1.switch_low gt 0) & (onoise_total gt 0)
    print noise_uv_rms noise_c_rms
  else
    echo "switch noise or total not positive; no figure"
  end
else
  echo "core is off; no figure"
end
.endc
.end
