* Error amplifier input pair offset with its load
xdut vdd vss in_d in_o tail o1 error_amp_pair
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0
itail vdd tail dc 6u

* Common mode near the core's va, one npn VBE: 0.9 V at -40 C to 0.44 V at 125 C
bcm in_d 0 v = 0.713 - 2.79m * (temper - 27)

* Next stage input device, as MN6L of error_amp, at its 9 uA
xmn6l pg o1 vss vss sg13_hv_nmos w=12u l=2u ng=4 m=1
+ as='12u / 4 * (0.34u + (4 - 1) / 2 * 0.38u)' ad='12u / 4 * (0.34u + (4 - 1) / 2 * 0.38u)'
+ ps='2 * (12u / 4 * ((4 - 1) / 2 + 1) + 0.34u + (4 - 1) / 2 * 0.38u)'
+ pd='2 * (12u / 4 * ((4 - 1) / 2 + 1) + 0.34u + (4 - 1) / 2 * 0.38u)'
i6 vdd pg dc 9u

* The loop moves in_o until the next stage holds pg at mid-supply, so in_o - in_d is the
* input offset of the pair and its load, referred as vb - va in the core.
bloop in_o 0 v = v(in_d) + 0.1 * (v(vdd) / 2 - v(pg))
.nodeset v(o1)=0.6 v(pg)=1.6 v(tail)=1.8

.control
set num_threads=1
op
let vos_mv = (v(in_o) - v(in_d)) * 1e3
let settled = abs(v(pg) - v(vdd) / 2) lt 0.05
let tail_on = (v(tail) - v(in_d)) gt 0.3
if settled & tail_on
  print vos_mv
else
  echo "pair is not at balance; no figure"
  print v(pg) v(tail) v(o1)
end
.endc
.end
