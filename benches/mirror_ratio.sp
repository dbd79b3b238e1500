* PTAT mirror current ratios at the core's operating point
xdut vdd vss pg va vb top ib nb pb ptat_mirror
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0

* va and vb at one npn VBE, top and ib where the core holds them
bvbe vbe 0 v = 0.713 - 2.79m * (temper - 27)
vsense_a va vbe dc 0
vsense_b vb vbe dc 0
vsense_top top top_hold dc 0
vtop top_hold 0 dc 1.5
vib ib 0 dc 1.5

* The loop moves pg until MP1 carries the core's PTAT current. Its gain of 1 V per nA
* is bounded by tanh to 1 V either side, so that Newton's first steps stay on the device's curve.
biptat iptat_ua 0 v = 2.5 * (temper + 273.15) / 300.15
bloop pg 0 v = v(vdd) - 1.2 + tanh(1e3 * (1e6 * i(vsense_a) - v(iptat_ua)))
.nodeset v(pg)={vdd - 1.2} v(nb)=0.5 v(pb)={vdd - 1.2}

.control
set num_threads=1
op
let iptat = v(iptat_ua) * 1e-6
let i1 = i(vsense_a)
let i2 = i(vsense_b)
let i3 = i(vsense_top)
let settled = abs(i1 / iptat - 1) lt 1e-3

* Accept nb and pb only in wide windows around their levels at the three corners
let nb_sane = v(nb) gt 0.2 & v(nb) lt 1.0
let pb_sane = v(pb) gt 1.0 & v(pb) lt v(vdd) - 0.5
if settled & nb_sane & pb_sane
  let ratio21_pct = 100 * (i2 / i1 - 1)
  let ratio31_pct = 100 * (i3 / i1 - 1)
  print ratio21_pct ratio31_pct
else
  let pg_level = v(pg)
  let nb_level = v(nb)
  let pb_level = v(pb)
  echo "mirror is not at the PTAT current or its bias is off, so no figure"
  echo "MP1 carries $&i1 A for $&iptat A with pg at $&pg_level V, nb at $&nb_level V, pb at $&pb_level V"
end
.endc
.end
