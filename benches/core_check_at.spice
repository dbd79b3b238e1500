* Core-on check at the time in check_at of a transient, as control lines
meas tran core_va find v(xdut.va) at=$check_at
meas tran core_vb find v(xdut.vb) at=$check_at
meas tran core_vq2 find v(xdut.vq2) at=$check_at
meas tran core_tap find v(xdut.tap) at=$check_at
meas tran core_y find v(xdut.xcore.xstartup.y) at=$check_at
meas tran core_vtemp find v(vtemp) at=$check_at
let core_vr1 = core_vb - core_vq2
let core_gain = core_tap / core_vr1
let core_on = (abs(core_va - core_vb) lt 2m) & (core_vr1 gt 0.035) & (core_vr1 lt 0.090) & (core_y lt 0.3) & (core_gain gt 24) & (core_gain lt 31) & (abs(core_vtemp - core_tap) lt 5m)
print core_vr1 core_gain core_on
