* Core-on check at the last point of a transient, as control lines
let last = length(v(vtemp)) - 1
let core_vr1 = v(xdut.vb)[last] - v(xdut.vq2)[last]
let core_gain = v(xdut.tap)[last] / core_vr1
let core_on = (abs(v(xdut.va)[last] - v(xdut.vb)[last]) lt 2m) & (core_vr1 gt 0.035) & (core_vr1 lt 0.090) & (v(xdut.xcore.xstartup.y)[last] lt 0.3) & (core_gain gt 24) & (core_gain lt 31) & (abs(v(vtemp)[last] - v(xdut.tap)[last]) lt 5m)
print core_vr1 core_gain core_on
