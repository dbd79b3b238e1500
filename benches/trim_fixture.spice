* Trim fixture for derating_thermometer

xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer

* Supply and ground
vsup vsup_src 0 dc {vsup}
rsup vsup_src vdd 2
vgnd vss 0 dc 0

* Enable at en_level for an operating point, rising after en_delay in a transient
ven en_src 0 dc {en_level*vsup} pulse(0 {vsup} {en_delay} {en_edge} {en_edge} 1 2)
ren en_src en 1k

* Power-down held low
vpd pd_src 0 dc 0
rpd pd_src pd 1k

* Trim code
vtrim5 trim5_src 0 dc {bit5*vsup}
rtrim5 trim5_src trim5 1k
vtrim4 trim4_src 0 dc {bit4*vsup}
rtrim4 trim4_src trim4 1k
vtrim3 trim3_src 0 dc {bit3*vsup}
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 dc {bit2*vsup}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 dc {bit1*vsup}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 dc {bit0*vsup}
rtrim0 trim0_src trim0 1k

* ADC sampling switch and hold capacitor
xadc_switch vtemp vdd adc vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_hold adc vss cap_cmim w=36.5u l=36.5u

* Nodes for the core-on check and the readings
.save v(vtemp) v(xdut.tap) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y)

.include nodeset.spice
