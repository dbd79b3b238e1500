* Trim fixture for derating_thermometer

xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer head_scale={heads}

* Supply and ground
* A temperature sweep starts from the nodeset at 27 C and 3.3 V, so start_step offsets the supply there
* and fades out over the first supply_ramp degrees. An operating point at 27 C and 3.0 V does not
* converge from the 3.3 V nodeset.
vsup supply_set 0 dc {vsup}
vstart start_step 0 dc 0
bsup vsup_src 0 v = v(supply_set) + v(start_step) * max(0, 1 - abs(temper - 27) / {supply_ramp})
rsup vsup_src vdd 2
vgnd vss 0 dc 0

* Enable at en_level for an operating point, rising after en_delay in a transient
ven en_level 0 dc {en_level} pulse(0 1 {en_delay} {en_edge} {en_edge} 1 2)
ben en_src 0 v = v(en_level) * v(vsup_src)
ren en_src en 1k

* Power-down held low
vpd pd_src 0 dc 0
rpd pd_src pd 1k

* Trim code, high bits at the supply
etrim5 trim5_src 0 vsup_src 0 {bit5}
rtrim5 trim5_src trim5 1k
etrim4 trim4_src 0 vsup_src 0 {bit4}
rtrim4 trim4_src trim4 1k
etrim3 trim3_src 0 vsup_src 0 {bit3}
rtrim3 trim3_src trim3 1k
etrim2 trim2_src 0 vsup_src 0 {bit2}
rtrim2 trim2_src trim2 1k
etrim1 trim1_src 0 vsup_src 0 {bit1}
rtrim1 trim1_src trim1 1k
etrim0 trim0_src 0 vsup_src 0 {bit0}
rtrim0 trim0_src trim0 1k

* ADC sampling switch and hold capacitor
xadc_switch vtemp vdd adc vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_hold adc vss cap_cmim w=36.5u l=36.5u

* Temperature probe, 1 V at 27 C with 1 mV/K
itemp 0 temp_probe dc 1m
rtemp temp_probe 0 1k tc1=1m

* Nodes for the core-on check and the readings
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y) v(vsup_src) v(temp_probe)
