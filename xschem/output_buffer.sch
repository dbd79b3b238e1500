v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -200 -200 0 0 0.6 0.6 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=vinp}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=vinn}
C {opin.sym} -300 20 0 0 {name=p5 lab=vout}
C {ipin.sym} -300 50 0 0 {name=p6 lab=ib}
C {ipin.sym} -300 80 0 0 {name=p7 lab=en}
C {ipin.sym} -300 110 0 0 {name=p8 lab=en_b}
C {ipin.sym} -300 140 0 0 {name=p9 lab=pd}
C {ipin.sym} -300 170 0 0 {name=p10 lab=pd_b}
C {symbols/hv_nmos.sym} 0 600 0 0 {name=Mbias w=10u l=4u ng=5}
C {lab_pin.sym} 20 570 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {IC 2.3, five 2u/4u units} 70 575 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 600 600 0 0 {name=Mtail w=16u l=4u ng=8}
C {lab_pin.sym} 620 570 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 630 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {IC 2.3, eight units for 2.0 uA} 670 575 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 800 450 0 0 {name=Mplus_lower w=40u l=10u ng=2}
C {lab_pin.sym} 820 420 0 1 {name=l9 sig_type=std_logic lab=plus_mid}
C {lab_pin.sym} 780 450 0 0 {name=l10 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 820 480 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 450 0 1 {name=l12 sig_type=std_logic lab=vss}
T {IC 1.2, 400 um2 for 0.5 mV offset sigma} 870 425 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 800 330 0 0 {name=Mplus_upper w=100u l=0.5u ng=10}
C {lab_pin.sym} 820 300 0 1 {name=l13 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 780 330 0 0 {name=l14 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 820 360 0 1 {name=l15 sig_type=std_logic lab=plus_mid}
C {lab_pin.sym} 820 330 0 1 {name=l16 sig_type=std_logic lab=vss}
T {IC 0.014, wide so the lower device keeps 5.5 UT} 870 305 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 400 450 0 0 {name=Mminus_lower w=40u l=10u ng=2}
C {lab_pin.sym} 420 420 0 1 {name=l17 sig_type=std_logic lab=minus_mid}
C {lab_pin.sym} 380 450 0 0 {name=l18 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 420 480 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 450 0 1 {name=l20 sig_type=std_logic lab=vss}
T {IC 1.2, matches Mplus_lower} 470 425 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 400 330 0 0 {name=Mminus_upper w=100u l=0.5u ng=10}
C {lab_pin.sym} 420 300 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 380 330 0 0 {name=l22 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 420 360 0 1 {name=l23 sig_type=std_logic lab=minus_mid}
C {lab_pin.sym} 420 330 0 1 {name=l24 sig_type=std_logic lab=vss}
T {IC 0.014, matches Mplus_upper} 470 305 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 400 60 0 0 {name=Mload_diode_lower w=2u l=4u ng=1}
C {lab_pin.sym} 420 30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 60 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 90 0 1 {name=l27 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 420 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {IC 18, strong inversion cuts its offset share} 470 35 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 400 180 0 0 {name=Mload_diode_upper w=24u l=0.5u ng=4}
C {lab_pin.sym} 420 150 0 1 {name=l29 sig_type=std_logic lab=mirror_mid}
C {lab_pin.sym} 380 180 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 210 0 1 {name=l31 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {IC 0.19, gives the lower device about 10 UT} 470 155 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 800 60 0 0 {name=Mload_out_lower w=2u l=4u ng=1}
C {lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 60 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 90 0 1 {name=l35 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 820 60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {IC 18, matches Mload_diode_lower} 870 35 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 800 180 0 0 {name=Mload_out_upper w=24u l=0.5u ng=4}
C {lab_pin.sym} 820 150 0 1 {name=l37 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 780 180 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 210 0 1 {name=l39 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 820 180 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {IC 0.19, matches Mload_diode_upper} 870 155 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 1600 60 0 0 {name=Mdrive w=24u l=1u ng=3}
C {lab_pin.sym} 1620 30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 60 0 0 {name=l42 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1620 90 0 1 {name=l43 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1620 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {IC 2.2, gm for the 2 pF load pole} 1670 35 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 1600 600 0 0 {name=Msink w=48u l=4u ng=24}
C {lab_pin.sym} 1620 570 0 1 {name=l45 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1580 600 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 630 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {IC 2.3, 24 units for 6.0 uA} 1670 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 220 0 0 {name=Cmiller model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l49 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1280 250 0 1 {name=l50 sig_type=std_logic lab=zero}
T {2.4 pF} 1350 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 360 0 0 {name=Rzero w=0.5u l=45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l51 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 390 0 1 {name=l52 sig_type=std_logic lab=stage1}
T {23 kOhm. Keep it near this value, because a larger one peaks near 30 MHz when the sampling switch is open.} 1350 335 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 2000 600 0 0 {name=Mclamp_out_en w=1u l=0.5u ng=1}
C {lab_pin.sym} 2020 570 0 1 {name=l53 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1980 600 0 0 {name=l54 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2020 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum, off leakage only} 2070 575 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 2400 600 0 0 {name=Mclamp_out_pd w=1u l=0.5u ng=1}
C {lab_pin.sym} 2420 570 0 1 {name=l57 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2380 600 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum, off leakage only} 2470 575 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 2000 60 0 0 {name=Mclamp_gate_en w=1u l=0.5u ng=1}
C {lab_pin.sym} 2020 30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 60 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 90 0 1 {name=l63 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2020 60 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {minimum, off leakage only} 2070 35 0 0 0.2 0.2 {}
C {symbols/hv_pmos.sym} 2400 60 0 0 {name=Mclamp_gate_pd w=1u l=0.5u ng=1}
C {lab_pin.sym} 2420 30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 60 0 0 {name=l66 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2420 90 0 1 {name=l67 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2420 60 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {minimum, off leakage only} 2470 35 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 0 800 0 0 {name=Mclamp_bias_en w=1u l=0.5u ng=1}
C {lab_pin.sym} 20 770 0 1 {name=l69 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 800 0 0 {name=l70 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum, off leakage only} 70 775 0 0 0.2 0.2 {}
C {symbols/hv_nmos.sym} 400 800 0 0 {name=Mclamp_bias_pd w=1u l=0.5u ng=1}
C {lab_pin.sym} 420 770 0 1 {name=l73 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 800 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum, off leakage only} 470 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 800 0 0 {name=Cwire_ib model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -400 770 0 1 {name=l77 sig_type=std_logic lab=ib}
C {lab_pin.sym} -400 830 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 200 0 0 {name=Cwire_stage1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 170 0 1 {name=l79 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2800 230 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=Cwire_mirror model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 170 0 1 {name=l81 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 3000 230 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 200 0 0 {name=Cwire_vout model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3200 170 0 1 {name=l83 sig_type=std_logic lab=vout}
C {lab_pin.sym} 3200 230 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 200 0 0 {name=Cwire_tail model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3400 170 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3400 230 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Estimated wire loads} 2800 100 0 0 0.3 0.3 {}
T {Bias and tail} -200 520 0 0 0.3 0.3 {}
T {Composite input pair} 240 260 0 0 0.3 0.3 {}
T {Composite load} 240 -20 0 0 0.3 0.3 {}
T {Output stage} 1440 -20 0 0 0.3 0.3 {}
T {Compensation} 1120 160 0 0 0.3 0.3 {}
T {Power-down clamps} 1920 -20 0 0 0.3 0.3 {}
T {Bias clamps} -200 720 0 0 0.3 0.3 {}
