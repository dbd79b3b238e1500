* Start-up on a 10 us supply ramp, then every en and pd order
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer
.include macro_fixture.spice

* Ramp the supply from 0 in 10 us
vsup vsup_src 0 dc 0 pwl(0 0 10u {vdd})

* en follows the supply until 120 us, then the sequence below
* 120 us pd high, 170 us pd low, 230 us en low, 250 us pd high, 270 us en high (pd still high),
* 290 us pd low, 350 us en low for 0.5 us, 385 us en low for 0.2 us, 420 us en low,
* 440 us en high, 445 us pd high for 1 us during the wake assist
* en stays low for 20 us and pd high for only 1 us, because re-enabling after 5 or 8 us off stopped the
* transient with 'timestep too small' in the npn array at typical and fast_hot, with KLU and with the
* sparse solver, and with the start-up that has no wake assist as well.
ven en_src 0 dc 0 pwl(0 0 10u {vdd} 230u {vdd} 230.1u 0 270u 0 270.1u {vdd} 350u {vdd} 350.1u 0 350.5u 0 350.6u {vdd}
+ 385u {vdd} 385.1u 0 385.2u 0 385.3u {vdd} 420u {vdd} 420.1u 0 440u 0 440.1u {vdd})
vpd pd_src 0 dc 0 pwl(0 0 120u 0 120.1u {vdd} 170u {vdd} 170.1u 0 250u 0 250.1u {vdd} 290u {vdd} 290.1u 0
+ 445u 0 445.1u {vdd} 446u {vdd} 446.1u 0)
.include code_mid.spice

* corner supply, read by the control block
vcorner corner_supply 0 dc {vdd}
rcorner corner_supply 0 1meg

* Nets that the measures and the core check read
.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y) v(en) v(pd) v(xdut.xcore.xstartup.window)

* The default sparse solver, because with KLU the transient stopped with 'timestep too small' at the end
* of the 0.5 us en pulse at slow_cold.
.options sparse

.control
* start the idle npn units at zero bias
.include ../build/nodeset/npn_off.spice
* Start from rest with uic at -40 C, where the operating point at zero supply fails, and from an operating point elsewhere, where uic fails its first step.
* The maximum step is 100 ns. At slow_cold both 100 ns and 200 ns pass every en and pd edge and match the 20 ns run.
if @vcorner[dc] lt 3.15
  tran 0.1u 483u 0 100n uic
else
  tran 0.1u 483u 0 100n
end

* settle after the ramp, against the level at 110 us
meas tran v_ramp_final find v(vtemp) at=110u
let err_ramp = abs(v(vtemp) - v_ramp_final)
meas tran t_ramp_settled when err_ramp=1.25m cross=last from=0 to=115u
let settle_us = (t_ramp_settled - 10u) * 1e6

* largest VCE, both npns diode-connected with emitters on vss
meas tran vce_q1 max v(xdut.va)
meas tran vce_q2 max v(xdut.vq2)
let vce_max_v = vce_q1
if vce_q2 gt vce_q1
  let vce_max_v = vce_q2
end

* off states, and the returns after each re-enable
meas tran vtemp_pd_on find v(vtemp) at=165u
meas tran vtemp_en_off find v(vtemp) at=248u
meas tran vtemp_both_off find v(vtemp) at=268u
meas tran vtemp_pd_held find v(vtemp) at=288u
meas tran vtemp_back1 find v(vtemp) at=225u
meas tran vtemp_back2 find v(vtemp) at=345u
meas tran vtemp_back3 find v(vtemp) at=384u
meas tran vtemp_back4 find v(vtemp) at=419u
meas tran vtemp_pd_wake find v(vtemp) at=445.9u
meas tran vtemp_back5 find v(vtemp) at=482u
let offs_ok = (abs(vtemp_pd_on) lt 10m) & (abs(vtemp_en_off) lt 10m) & (abs(vtemp_both_off) lt 10m) & (abs(vtemp_pd_held) lt 10m) & (abs(vtemp_pd_wake) lt 10m)
let backs_ok = (abs(vtemp_back1 - v_ramp_final) lt 1.25m) & (abs(vtemp_back2 - v_ramp_final) lt 1.25m) & (abs(vtemp_back3 - v_ramp_final) lt 1.25m)
let backs_ok = backs_ok & (abs(vtemp_back4 - v_ramp_final) lt 1.25m) & (abs(vtemp_back5 - v_ramp_final) lt 1.25m)
print offs_ok backs_ok

* wake assist window emptied after the 0.2 us en pulse and after pd, from the pin's mid level to a tenth of the supply
let vdd_level = @vcorner[dc]
let t_en_low = 0
let t_pd_high = 0
let t_window_en = 0
let t_window_pd = 0
meas tran t_en_low when v(en)=vdd_level/2 fall=1 from=384u to=386u
meas tran t_window_en when v(xdut.xcore.xstartup.window)=vdd_level/10 fall=1 from=384u to=386u
meas tran t_pd_high when v(pd)=vdd_level/2 rise=1 from=444u to=446u
meas tran t_window_pd when v(xdut.xcore.xstartup.window)=vdd_level/10 fall=1 from=444u to=446u
let window_empty_ns = (t_window_en - t_en_low) * 1e9
if (t_window_pd - t_pd_high) * 1e9 gt window_empty_ns
  let window_empty_ns = (t_window_pd - t_pd_high) * 1e9
end
let window_ok = (t_en_low gt 385u) & (t_window_en gt t_en_low) & (t_pd_high gt 445u) & (t_window_pd gt t_pd_high) & (window_empty_ns lt 50)
print window_empty_ns window_ok

.include core_check_end.spice
* every off state near 0 V, every return within 1.25 mV and the window emptied in time, or no figure
if core_on & offs_ok & backs_ok & window_ok
  print settle_us vce_max_v
else
  echo "a state of the sequence is wrong; no figure"
end
.endc
.end
