* dVBE/T of the npn array at equal branch currents
xdut va vq2 vss ptat_npn_array
vgnd vss 0 dc 0

* Feed both diodes the core's branch current at 125 C
iq1 0 va dc 3.3u
iq2 0 vq2 dc 3.3u

* Read the simulator temperature as a voltage
btemp temp_c 0 v = temper

* Keep dynamic gmin stepping on (ngspice's default), because direct Newton does not reach the
* array's operating point at 125 C, with or without the balance units, which carry no current.
.option gminsteps=1

.control
set num_threads=1
op
let va_v = v(va)
let vq2_v = v(vq2)
let temp_c_read = v(temp_c)
print va_v vq2_v temp_c_read
let dvbe_per_k_uv = (v(va) - v(vq2)) / (v(temp_c) + 273.15) * 1e6
if va_v gt 0.2 and va_v lt 1.0
  print dvbe_per_k_uv
else
  echo "diodes off their operating point; no figure"
end
.endc
.end
