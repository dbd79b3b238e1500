* Core-on check at an operating point, as control lines
* core_on is 1 when the loop holds va at vb, dVBE lies across R1, the start-up pull is off and the tap sits at its gain
let core_vr1 = v(xdut.vb) - v(xdut.vq2)
let core_gain = v(xdut.tap) / core_vr1
let core_on = (abs(v(xdut.va) - v(xdut.vb)) lt 2m) & (core_vr1 gt 0.035) & (core_vr1 lt 0.090) & (v(xdut.xcore.xstartup.y) lt 0.3) & (core_gain gt 24) & (core_gain lt 31)
print core_vr1 core_gain core_on
