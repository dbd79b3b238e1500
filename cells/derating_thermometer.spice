* Derating thermometer macro

.subckt derating_thermometer vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp head_scale=1
xcore vdd vss en pd en_b pd_b va vb vq2 t63 ib ptat_core
xstring vb vq2 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vss gain_string head_scale={head_scale}
xmux vdd vss trim5 trim4 trim3 trim2 trim1 trim0 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tap trim_mux
xbuffer vdd vss tap vtemp vtemp ib en en_b pd pd_b output_buffer
.ends derating_thermometer
