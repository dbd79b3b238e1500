* Tiny temperature sweep in the trim bench format

.subckt startup vdd
rtop vdd y 100k
rbottom y 0 1k
.ends startup

.subckt core vdd
xstartup vdd startup
.ends core

.subckt sensor vdd vtemp
xcore vdd core
rtop vdd vb 1k tc1=-2e-3
rmid vb vq2 36
rva vb va 1
rbottom vq2 0 1k
etap tap 0 vb 0 1
rout tap vtemp 1
rload vtemp 0 1meg
.ends sensor

vsup vdd 0 dc 3
xdut vdd vtemp sensor
itemp 0 temp_probe dc 1m
rtemp temp_probe 0 1k tc1=1m
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y) v(temp_probe) v(vdd)

.control
set num_threads=1
set numdgt=10
alter vsup dc=3
dc temp 27 125 14
.include ../../benches/core_check.spice
let startup = v(xdut.xcore.xstartup.y)
let probe_temp = 27 + (v(temp_probe) - 1) * 1000
let supply = v(vdd)
wrdata tiny_sweep_3v_hot.txt v(vtemp) v(xdut.tap) core_vr1 core_gain startup core_on probe_temp supply
dc temp 27 -40 -13.4
.include ../../benches/core_check.spice
let startup = v(xdut.xcore.xstartup.y)
let probe_temp = 27 + (v(temp_probe) - 1) * 1000
let supply = v(vdd)
wrdata tiny_sweep_3v_cold.txt v(vtemp) v(xdut.tap) core_vr1 core_gain startup core_on probe_temp supply
alter vsup dc=3.6
dc temp 27 125 14
.include ../../benches/core_check.spice
let startup = v(xdut.xcore.xstartup.y)
let probe_temp = 27 + (v(temp_probe) - 1) * 1000
let supply = v(vdd)
wrdata tiny_sweep_3.6v_hot.txt v(vtemp) v(xdut.tap) core_vr1 core_gain startup core_on probe_temp supply
dc temp 27 -40 -13.4
.include ../../benches/core_check.spice
let startup = v(xdut.xcore.xstartup.y)
let probe_temp = 27 + (v(temp_probe) - 1) * 1000
let supply = v(vdd)
wrdata tiny_sweep_3.6v_cold.txt v(vtemp) v(xdut.tap) core_vr1 core_gain startup core_on probe_temp supply
.endc
.end
