* Two-pole loop with a known margin, for the loop-gain lines
.param vac=1 iac=0

* 60 dB, poles at 1 kHz and {p2}, fed back in inversion
e1 n1 0 b 0 -1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 a 1k
c2 a 0 {159.155n * 1k / p2}
vprobe a b dc 0 ac {vac}
iprobe 0 a dc 0 ac {iac}
rload b 0 1meg

.control
ac dec 50 1m 100meg
let v1 = v(a)
let i1 = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 50 1m 100meg
let v2 = v(a)
let i2 = i(vprobe)
.include ../../benches/tian_loop.spice
print loop_dc_db crossover_hz pm_deg
.endc
.end
