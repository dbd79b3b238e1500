* Macro fixture for derating_thermometer

.include ../cells/ptat_core.spice
.include ../cells/derating_thermometer.spice


* Supply resistance and ground, the supply source in each deck
rsup vsup_src vdd 2
vgnd vss 0 dc 0

* Enable and power-down drive, sources in each deck
ren en_src en 1k
rpd pd_src pd 1k

* Trim pins through their source resistance
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* ADC sampling switch, closed, and hold capacitor
xadc_switch vtemp vdd adc vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_hold adc vss cap_cmim w=36.5u l=36.5u

.include nodeset.spice
