v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT start-up} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=pd}
C {opin.sym} -200 -120 0 0 {name=p4 lab=en_b}
C {opin.sym} -200 -100 0 0 {name=p5 lab=pd_b}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=pg}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=pb}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=nb}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=o1}
T {Enable and power-down decode} 0 -60 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 0 0 0 {name=MPE w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=p12 lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=p13 lab=vdd}
C {symbols/hv_nmos.sym} 300 0 0 0 {name=MNE w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 320 -30 0 1 {name=p14 lab=en_b}
C {lab_pin.sym} 280 0 0 0 {name=p15 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=p17 lab=vss}
C {symbols/hv_pmos.sym} 600 0 0 0 {name=MPD w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 620 -30 0 1 {name=p18 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=p19 lab=pd}
C {lab_pin.sym} 620 30 0 1 {name=p20 lab=pd_b}
C {lab_pin.sym} 620 0 0 1 {name=p21 lab=vdd}
C {symbols/hv_nmos.sym} 900 0 0 0 {name=MND w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 920 -30 0 1 {name=p22 lab=pd_b}
C {lab_pin.sym} 880 0 0 0 {name=p23 lab=pd}
C {lab_pin.sym} 920 30 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p25 lab=vss}
T {Leak reference} 0 220 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 280 0 0 {name=MLE w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 20 250 0 1 {name=p26 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=p27 lab=en_b}
C {lab_pin.sym} 20 310 0 1 {name=p28 lab=l1}
C {lab_pin.sym} 20 280 0 1 {name=p29 lab=vdd}
T {gate off when disabled} -20 320 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 300 280 0 0 {name=MLP w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 320 250 0 1 {name=p30 lab=l1}
C {lab_pin.sym} 280 280 0 0 {name=p31 lab=pd}
C {lab_pin.sym} 320 310 0 1 {name=p32 lab=l2}
C {lab_pin.sym} 320 280 0 1 {name=p33 lab=vdd}
T {gate off in power-down} 280 320 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 600 280 0 0 {name=ML1 w=0.5u l=10u ng=1}
C {lab_pin.sym} 620 250 0 1 {name=p34 lab=l2}
C {lab_pin.sym} 580 280 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 620 310 0 1 {name=p36 lab=l3}
C {lab_pin.sym} 620 280 0 1 {name=p37 lab=vdd}
T {leak reference about 0.3 uA, 8 x 10 um long} 580 320 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 900 280 0 0 {name=ML2 w=0.5u l=10u ng=1}
C {lab_pin.sym} 920 250 0 1 {name=p38 lab=l3}
C {lab_pin.sym} 880 280 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 920 310 0 1 {name=p40 lab=l4}
C {lab_pin.sym} 920 280 0 1 {name=p41 lab=vdd}
C {symbols/hv_pmos.sym} 1200 280 0 0 {name=ML3 w=0.5u l=10u ng=1}
C {lab_pin.sym} 1220 250 0 1 {name=p42 lab=l4}
C {lab_pin.sym} 1180 280 0 0 {name=p43 lab=vss}
C {lab_pin.sym} 1220 310 0 1 {name=p44 lab=l5}
C {lab_pin.sym} 1220 280 0 1 {name=p45 lab=vdd}
C {symbols/hv_pmos.sym} 1500 280 0 0 {name=ML4 w=0.5u l=10u ng=1}
C {lab_pin.sym} 1520 250 0 1 {name=p46 lab=l5}
C {lab_pin.sym} 1480 280 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 1520 310 0 1 {name=p48 lab=l6}
C {lab_pin.sym} 1520 280 0 1 {name=p49 lab=vdd}
C {symbols/hv_pmos.sym} 0 440 0 0 {name=ML5 w=0.5u l=10u ng=1}
C {lab_pin.sym} 20 410 0 1 {name=p50 lab=l6}
C {lab_pin.sym} -20 440 0 0 {name=p51 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=p52 lab=l7}
C {lab_pin.sym} 20 440 0 1 {name=p53 lab=vdd}
C {symbols/hv_pmos.sym} 300 440 0 0 {name=ML6 w=0.5u l=10u ng=1}
C {lab_pin.sym} 320 410 0 1 {name=p54 lab=l7}
C {lab_pin.sym} 280 440 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 320 470 0 1 {name=p56 lab=l8}
C {lab_pin.sym} 320 440 0 1 {name=p57 lab=vdd}
C {symbols/hv_pmos.sym} 600 440 0 0 {name=ML7 w=0.5u l=10u ng=1}
C {lab_pin.sym} 620 410 0 1 {name=p58 lab=l8}
C {lab_pin.sym} 580 440 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=p60 lab=l9}
C {lab_pin.sym} 620 440 0 1 {name=p61 lab=vdd}
C {symbols/hv_pmos.sym} 900 440 0 0 {name=ML8 w=0.5u l=10u ng=1}
C {lab_pin.sym} 920 410 0 1 {name=p62 lab=l9}
C {lab_pin.sym} 880 440 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 920 470 0 1 {name=p64 lab=y}
C {lab_pin.sym} 920 440 0 1 {name=p65 lab=vdd}
T {Replica sense and pull} 0 660 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 720 0 0 {name=MPS w=1.5u l=10u ng=1}
C {lab_pin.sym} 20 690 0 1 {name=p66 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=p67 lab=pg}
C {lab_pin.sym} 20 750 0 1 {name=p68 lab=s}
C {lab_pin.sym} 20 720 0 1 {name=p69 lab=vdd}
T {replica 0.5 uA at full current} -20 760 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 300 720 0 0 {name=MNS w=1u l=4u ng=1}
C {lab_pin.sym} 320 690 0 1 {name=p70 lab=s}
C {lab_pin.sym} 280 720 0 0 {name=p71 lab=s}
C {lab_pin.sym} 320 750 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 320 720 0 1 {name=p73 lab=vss}
C {symbols/hv_nmos.sym} 600 720 0 0 {name=MNK w=4u l=4u ng=1}
C {lab_pin.sym} 620 690 0 1 {name=p74 lab=y}
C {lab_pin.sym} 580 720 0 0 {name=p75 lab=s}
C {lab_pin.sym} 620 750 0 1 {name=p76 lab=vss}
C {lab_pin.sym} 620 720 0 1 {name=p77 lab=vss}
T {x4, y falls at an eighth of full current} 580 760 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 900 720 0 0 {name=MNY1 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 920 690 0 1 {name=p78 lab=y}
C {lab_pin.sym} 880 720 0 0 {name=p79 lab=en_b}
C {lab_pin.sym} 920 750 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 920 720 0 1 {name=p81 lab=vss}
T {hold y low when disabled} 880 760 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 1200 720 0 0 {name=MNY2 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 1220 690 0 1 {name=p82 lab=y}
C {lab_pin.sym} 1180 720 0 0 {name=p83 lab=pd}
C {lab_pin.sym} 1220 750 0 1 {name=p84 lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=p85 lab=vss}
C {symbols/hv_nmos.sym} 1500 720 0 0 {name=MST w=2u l=1u ng=1}
C {lab_pin.sym} 1520 690 0 1 {name=p86 lab=pg}
C {lab_pin.sym} 1480 720 0 0 {name=p87 lab=y}
C {lab_pin.sym} 1520 750 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 1520 720 0 1 {name=p89 lab=vss}
T {pulls pg with over 20 uA} 1480 760 0 0 0.18 0.18 {}
T {Power-down clamps, one device from each pin} 0 940 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 1000 0 0 {name=MCG1 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 20 970 0 1 {name=p90 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=p91 lab=en}
C {lab_pin.sym} 20 1030 0 1 {name=p92 lab=pg}
C {lab_pin.sym} 20 1000 0 1 {name=p93 lab=vdd}
T {pg to vdd} -20 1040 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 300 1000 0 0 {name=MCG2 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 320 970 0 1 {name=p94 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=p95 lab=pd_b}
C {lab_pin.sym} 320 1030 0 1 {name=p96 lab=pg}
C {lab_pin.sym} 320 1000 0 1 {name=p97 lab=vdd}
C {symbols/hv_pmos.sym} 600 1000 0 0 {name=MCB1 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 620 970 0 1 {name=p98 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=p99 lab=en}
C {lab_pin.sym} 620 1030 0 1 {name=p100 lab=pb}
C {lab_pin.sym} 620 1000 0 1 {name=p101 lab=vdd}
T {pb to vdd} 580 1040 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 900 1000 0 0 {name=MCB2 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 920 970 0 1 {name=p102 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=p103 lab=pd_b}
C {lab_pin.sym} 920 1030 0 1 {name=p104 lab=pb}
C {lab_pin.sym} 920 1000 0 1 {name=p105 lab=vdd}
C {symbols/hv_nmos.sym} 1200 1000 0 0 {name=MCN1 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 1220 970 0 1 {name=p106 lab=nb}
C {lab_pin.sym} 1180 1000 0 0 {name=p107 lab=en_b}
C {lab_pin.sym} 1220 1030 0 1 {name=p108 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=p109 lab=vss}
T {nb to vss} 1180 1040 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 1500 1000 0 0 {name=MCN2 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 1520 970 0 1 {name=p110 lab=nb}
C {lab_pin.sym} 1480 1000 0 0 {name=p111 lab=pd}
C {lab_pin.sym} 1520 1030 0 1 {name=p112 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=p113 lab=vss}
C {symbols/hv_nmos.sym} 0 1160 0 0 {name=MCO1 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 20 1130 0 1 {name=p114 lab=o1}
C {lab_pin.sym} -20 1160 0 0 {name=p115 lab=en_b}
C {lab_pin.sym} 20 1190 0 1 {name=p116 lab=vss}
C {lab_pin.sym} 20 1160 0 1 {name=p117 lab=vss}
T {o1 to vss} -20 1200 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 300 1160 0 0 {name=MCO2 w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 320 1130 0 1 {name=p118 lab=o1}
C {lab_pin.sym} 280 1160 0 0 {name=p119 lab=pd}
C {lab_pin.sym} 320 1190 0 1 {name=p120 lab=vss}
C {lab_pin.sym} 320 1160 0 1 {name=p121 lab=vss}
T {Wake assist} 0 1320 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 1380 0 0 {name=MAE w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 20 1350 0 1 {name=p122 lab=vdd}
C {lab_pin.sym} -20 1380 0 0 {name=p123 lab=en_b}
C {lab_pin.sym} 20 1410 0 1 {name=p124 lab=gated_mid}
C {lab_pin.sym} 20 1380 0 1 {name=p125 lab=vdd}
T {supply while enabled} -20 1420 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 300 1380 0 0 {name=MAD w=0.6u l=0.5u ng=1}
C {lab_pin.sym} 320 1350 0 1 {name=p126 lab=gated_mid}
C {lab_pin.sym} 280 1380 0 0 {name=p127 lab=pd}
C {lab_pin.sym} 320 1410 0 1 {name=p128 lab=gated_supply}
C {lab_pin.sym} 320 1380 0 1 {name=p129 lab=vdd}
T {and out of power-down} 280 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 600 1380 0 0 {name=RW model=rhigh spiceprefix=X b=0 m=1 w=0.5e-6 l=300e-6 body=vss}
C {lab_pin.sym} 600 1350 0 1 {name=p130 lab=gated_supply}
C {lab_pin.sym} 600 1410 0 0 {name=p131 lab=window}
T {0.9 Mohm at 27 C, -2300 ppm/K, so the window is longest cold, where o1 climbs furthest} 580 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 1380 0 0 {name=CW model=cap_cmim spiceprefix=X m=1 w=52e-6 l=52e-6}
C {lab_pin.sym} 900 1350 0 1 {name=p132 lab=window}
C {lab_pin.sym} 900 1410 0 0 {name=p133 lab=vss}
T {4 pF, 3.6 us with RW at 27 C} 880 1420 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 1200 1380 0 0 {name=MWE w=4u l=0.5u ng=1}
C {lab_pin.sym} 1220 1350 0 1 {name=p134 lab=window}
C {lab_pin.sym} 1180 1380 0 0 {name=p135 lab=en_b}
C {lab_pin.sym} 1220 1410 0 1 {name=p136 lab=vss}
C {lab_pin.sym} 1220 1380 0 1 {name=p137 lab=vss}
T {empties the window in under 50 ns, so a short en pulse re-arms it} 1180 1420 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 1500 1380 0 0 {name=MWD w=4u l=0.5u ng=1}
C {lab_pin.sym} 1520 1350 0 1 {name=p138 lab=window}
C {lab_pin.sym} 1480 1380 0 0 {name=p139 lab=pd}
C {lab_pin.sym} 1520 1410 0 1 {name=p140 lab=vss}
C {lab_pin.sym} 1520 1380 0 1 {name=p141 lab=vss}
C {symbols/hv_pmos.sym} 0 1540 0 0 {name=MAW w=2u l=2u ng=1}
C {lab_pin.sym} 20 1510 0 1 {name=p142 lab=gated_supply}
C {lab_pin.sym} -20 1540 0 0 {name=p143 lab=window}
C {lab_pin.sym} 20 1570 0 1 {name=p144 lab=assist}
C {lab_pin.sym} 20 1540 0 1 {name=p145 lab=vdd}
T {full current until the window nears 1.3 V at slow_cold, then fades over about 3 us, so the loop takes o1 over smoothly} -20 1580 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 300 1540 0 0 {name=MAI w=0.6u l=6u ng=1}
C {lab_pin.sym} 320 1510 0 1 {name=p146 lab=assist}
C {lab_pin.sym} 280 1540 0 0 {name=p147 lab=vss}
C {lab_pin.sym} 320 1570 0 1 {name=p148 lab=o1}
C {lab_pin.sym} 320 1540 0 1 {name=p149 lab=vdd}
T {about 6 uA into o1, more than the first stage sinks while va is still low} 280 1580 0 0 0.18 0.18 {}
