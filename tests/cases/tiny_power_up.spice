* Tiny power-up transient in the trim bench format

ven en 0 pulse(0 1.5 1u 100n 100n 1 2)
rfast en fast 10k
cfast fast 0 500p
rslow en slow 10k
cslow slow 0 5n
rprobe en probe 1k
rprobe_bottom probe 0 1k

.control
set num_threads=1
set numdgt=10
tran 1u 150u
let tap = v(probe)
linearize v(fast) v(slow) tap
wrdata power_up_settles.txt v(fast) tap
wrdata power_up_drifts.txt v(slow) tap
.endc
.end
