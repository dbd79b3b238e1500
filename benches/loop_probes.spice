* Macro copies with loop probes, for the stability and gain benches

* The probe pair injects a voltage (vac) in series and a current (iac) at the driving side.
.subckt ptat_core_probe vdd vss en pd en_b pd_b va vb vq2 top ib
xnpn va vq2 vss ptat_npn_array
xmirror vdd vss pg va vb top ib nb pb ptat_mirror
xpair vdd vss va vb tail o1 error_amp_pair
xamp vdd vss tail o1 pga pb error_amp
vprobe pga pg dc 0 ac {vac}
iprobe vss pga dc 0 ac {iac}
xstartup vdd vss en pd en_b pd_b pg pb nb o1 ptat_startup
.ends ptat_core_probe

.subckt dt_core_probe vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp
xcore vdd vss en pd en_b pd_b va vb vq2 t63 ib ptat_core_probe
xstring vb vq2 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vss gain_string
xmux vdd vss trim5 trim4 trim3 trim2 trim1 trim0 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tap trim_mux
xbuffer vdd vss tap vtemp vtemp ib en en_b pd pd_b output_buffer
.ends dt_core_probe

* buffer fed from its tap, feedback through the probe pair
.subckt dt_buffer_probe vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp
xcore vdd vss en pd en_b pd_b va vb vq2 t63 ib ptat_core
xstring vb vq2 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vss gain_string
xmux vdd vss trim5 trim4 trim3 trim2 trim1 trim0 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tap trim_mux
xbuffer vdd vss tap vinn vtemp ib en en_b pd pd_b output_buffer
vprobe vtemp vinn dc 0 ac {vac}
iprobe vss vtemp dc 0 ac {iac}
.ends dt_buffer_probe

* buffer input brought out as vinp, feedback through the probe pair
.subckt dt_buffer_open vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp vinp
xcore vdd vss en pd en_b pd_b va vb vq2 t63 ib ptat_core
xstring vb vq2 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vss gain_string
xmux vdd vss trim5 trim4 trim3 trim2 trim1 trim0 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tap trim_mux
xbuffer vdd vss vinp vinn vtemp ib en en_b pd pd_b output_buffer
vprobe vtemp vinn dc 0 ac {vac}
iprobe vss vtemp dc 0 ac {iac}
.ends dt_buffer_open
