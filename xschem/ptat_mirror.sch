v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT mirror} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=pg}
C {opin.sym} -200 -140 0 0 {name=p3 lab=va}
C {opin.sym} -200 -120 0 0 {name=p4 lab=vb}
C {opin.sym} -200 -100 0 0 {name=p5 lab=top}
C {opin.sym} -200 -80 0 0 {name=p6 lab=ib}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=nb}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=pb}
T {MP1 to va, MP2 to vb, MP3 to the string top} 0 -60 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 0 0 0 {name=MP1a w=30u l=10u ng=3}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=n1a}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=vdd}
T {IC 35 over 4 x 10 um, 1200 um2 for 0.18 mV dVT} -20 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 300 0 0 0 {name=MP1b w=30u l=10u ng=3}
C {lab_pin.sym} 320 -30 0 1 {name=p13 lab=n1a}
C {lab_pin.sym} 280 0 0 0 {name=p14 lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=p15 lab=n1b}
C {lab_pin.sym} 320 0 0 1 {name=p16 lab=vdd}
C {symbols/hv_pmos.sym} 600 0 0 0 {name=MP1c w=30u l=10u ng=3}
C {lab_pin.sym} 620 -30 0 1 {name=p17 lab=n1b}
C {lab_pin.sym} 580 0 0 0 {name=p18 lab=pg}
C {lab_pin.sym} 620 30 0 1 {name=p19 lab=n1c}
C {lab_pin.sym} 620 0 0 1 {name=p20 lab=vdd}
C {symbols/hv_pmos.sym} 900 0 0 0 {name=MP1d w=30u l=10u ng=3}
C {lab_pin.sym} 920 -30 0 1 {name=p21 lab=n1c}
C {lab_pin.sym} 880 0 0 0 {name=p22 lab=pg}
C {lab_pin.sym} 920 30 0 1 {name=p23 lab=n1d}
C {lab_pin.sym} 920 0 0 1 {name=p24 lab=vdd}
C {symbols/hv_pmos.sym} 1200 0 0 0 {name=MP1u w=25u l=1u ng=1}
C {lab_pin.sym} 1220 -30 0 1 {name=p25 lab=n1d}
C {lab_pin.sym} 1180 0 0 0 {name=p26 lab=pg}
C {lab_pin.sym} 1220 30 0 1 {name=p27 lab=va}
C {lab_pin.sym} 1220 0 0 1 {name=p28 lab=vdd}
T {composite upper, IC 0.9} 1180 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 1500 0 0 0 {name=MP2a w=30u l=10u ng=3}
C {lab_pin.sym} 1520 -30 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=p30 lab=pg}
C {lab_pin.sym} 1520 30 0 1 {name=p31 lab=n2a}
C {lab_pin.sym} 1520 0 0 1 {name=p32 lab=vdd}
T {IC 35 over 4 x 10 um, 1200 um2 for 0.18 mV dVT} 1480 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 0 160 0 0 {name=MP2b w=30u l=10u ng=3}
C {lab_pin.sym} 20 130 0 1 {name=p33 lab=n2a}
C {lab_pin.sym} -20 160 0 0 {name=p34 lab=pg}
C {lab_pin.sym} 20 190 0 1 {name=p35 lab=n2b}
C {lab_pin.sym} 20 160 0 1 {name=p36 lab=vdd}
C {symbols/hv_pmos.sym} 300 160 0 0 {name=MP2c w=30u l=10u ng=3}
C {lab_pin.sym} 320 130 0 1 {name=p37 lab=n2b}
C {lab_pin.sym} 280 160 0 0 {name=p38 lab=pg}
C {lab_pin.sym} 320 190 0 1 {name=p39 lab=n2c}
C {lab_pin.sym} 320 160 0 1 {name=p40 lab=vdd}
C {symbols/hv_pmos.sym} 600 160 0 0 {name=MP2d w=30u l=10u ng=3}
C {lab_pin.sym} 620 130 0 1 {name=p41 lab=n2c}
C {lab_pin.sym} 580 160 0 0 {name=p42 lab=pg}
C {lab_pin.sym} 620 190 0 1 {name=p43 lab=n2d}
C {lab_pin.sym} 620 160 0 1 {name=p44 lab=vdd}
C {symbols/hv_pmos.sym} 900 160 0 0 {name=MP2u w=25u l=1u ng=1}
C {lab_pin.sym} 920 130 0 1 {name=p45 lab=n2d}
C {lab_pin.sym} 880 160 0 0 {name=p46 lab=pg}
C {lab_pin.sym} 920 190 0 1 {name=p47 lab=vb}
C {lab_pin.sym} 920 160 0 1 {name=p48 lab=vdd}
T {composite upper, IC 0.9} 880 200 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 1200 160 0 0 {name=MP3a w=30u l=10u ng=3}
C {lab_pin.sym} 1220 130 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 1180 160 0 0 {name=p50 lab=pg}
C {lab_pin.sym} 1220 190 0 1 {name=p51 lab=n3a}
C {lab_pin.sym} 1220 160 0 1 {name=p52 lab=vdd}
T {IC 35 over 4 x 10 um, 1200 um2 for 0.18 mV dVT} 1180 200 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 1500 160 0 0 {name=MP3b w=30u l=10u ng=3}
C {lab_pin.sym} 1520 130 0 1 {name=p53 lab=n3a}
C {lab_pin.sym} 1480 160 0 0 {name=p54 lab=pg}
C {lab_pin.sym} 1520 190 0 1 {name=p55 lab=n3b}
C {lab_pin.sym} 1520 160 0 1 {name=p56 lab=vdd}
C {symbols/hv_pmos.sym} 0 320 0 0 {name=MP3c w=30u l=10u ng=3}
C {lab_pin.sym} 20 290 0 1 {name=p57 lab=n3b}
C {lab_pin.sym} -20 320 0 0 {name=p58 lab=pg}
C {lab_pin.sym} 20 350 0 1 {name=p59 lab=n3c}
C {lab_pin.sym} 20 320 0 1 {name=p60 lab=vdd}
C {symbols/hv_pmos.sym} 300 320 0 0 {name=MP3d w=30u l=10u ng=3}
C {lab_pin.sym} 320 290 0 1 {name=p61 lab=n3c}
C {lab_pin.sym} 280 320 0 0 {name=p62 lab=pg}
C {lab_pin.sym} 320 350 0 1 {name=p63 lab=n3d}
C {lab_pin.sym} 320 320 0 1 {name=p64 lab=vdd}
C {symbols/hv_pmos.sym} 600 320 0 0 {name=MP3u w=25u l=1u ng=1}
C {lab_pin.sym} 620 290 0 1 {name=p65 lab=n3d}
C {lab_pin.sym} 580 320 0 0 {name=p66 lab=pg}
C {lab_pin.sym} 620 350 0 1 {name=p67 lab=top}
C {lab_pin.sym} 620 320 0 1 {name=p68 lab=vdd}
T {composite upper, IC 0.9} 580 360 0 0 0.18 0.18 {}
T {Bias replicas} 0 540 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 600 0 0 {name=MP4 w=1.5u l=10u ng=1}
C {lab_pin.sym} 20 570 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=p70 lab=pg}
C {lab_pin.sym} 20 630 0 1 {name=p71 lab=nb}
C {lab_pin.sym} 20 600 0 1 {name=p72 lab=vdd}
T {bias replica 0.5 uA, IC 35} -20 640 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 300 600 0 0 {name=MN1 w=10u l=2u ng=2}
C {lab_pin.sym} 320 570 0 1 {name=p73 lab=nb}
C {lab_pin.sym} 280 600 0 0 {name=p74 lab=nb}
C {lab_pin.sym} 320 630 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=p76 lab=vss}
T {nb diode, IC 0.1, weak inversion up to about 20 times the core current} 280 640 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 600 600 0 0 {name=MN2 w=200u l=2u ng=20}
C {lab_pin.sym} 620 570 0 1 {name=p77 lab=pb}
C {lab_pin.sym} 580 600 0 0 {name=p78 lab=nb}
C {lab_pin.sym} 620 630 0 1 {name=p79 lab=sd}
C {lab_pin.sym} 620 600 0 1 {name=p80 lab=vss}
T {Widlar sink, 20 x MN1 over RD: pb grows with the log of the core current, so the tail and load stay bounded when pg is low} 580 640 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 900 600 0 0 {name=MPB w=1.5u l=10u ng=1}
C {lab_pin.sym} 920 570 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=p82 lab=pb}
C {lab_pin.sym} 920 630 0 1 {name=p83 lab=pb}
C {lab_pin.sym} 920 600 0 1 {name=p84 lab=vdd}
T {pb diode, 0.5 uA at the design point} 880 640 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 1200 600 0 0 {name=MP5 w=3.75u l=10u ng=1}
C {lab_pin.sym} 1220 570 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=p86 lab=pg}
C {lab_pin.sym} 1220 630 0 1 {name=p87 lab=ib}
C {lab_pin.sym} 1220 600 0 1 {name=p88 lab=vdd}
T {buffer bias 1.25 uA, IC 35} 1180 640 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=RD1 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 0 730 0 1 {name=p95 lab=sd}
C {lab_pin.sym} 0 790 0 0 {name=p96 lab=sd1}
C {sg13g2_pr/rppd.sym} 120 760 0 0 {name=RD2 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 120 730 0 1 {name=p97 lab=sd1}
C {lab_pin.sym} 120 790 0 0 {name=p98 lab=sd2}
C {sg13g2_pr/rppd.sym} 240 760 0 0 {name=RD3 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 240 730 0 1 {name=p99 lab=sd2}
C {lab_pin.sym} 240 790 0 0 {name=p100 lab=sd3}
C {sg13g2_pr/rppd.sym} 360 760 0 0 {name=RD4 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 360 730 0 1 {name=p101 lab=sd3}
C {lab_pin.sym} 360 790 0 0 {name=p102 lab=sd4}
C {sg13g2_pr/rppd.sym} 480 760 0 0 {name=RD5 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 480 730 0 1 {name=p103 lab=sd4}
C {lab_pin.sym} 480 790 0 0 {name=p104 lab=sd5}
C {sg13g2_pr/rppd.sym} 600 760 0 0 {name=RD6 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 600 730 0 1 {name=p105 lab=sd5}
C {lab_pin.sym} 600 790 0 0 {name=p106 lab=sd6}
C {sg13g2_pr/rppd.sym} 720 760 0 0 {name=RD7 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 720 730 0 1 {name=p107 lab=sd6}
C {lab_pin.sym} 720 790 0 0 {name=p108 lab=sd7}
C {sg13g2_pr/rppd.sym} 840 760 0 0 {name=RD8 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 840 730 0 1 {name=p109 lab=sd7}
C {lab_pin.sym} 840 790 0 0 {name=p110 lab=sd8}
C {sg13g2_pr/rppd.sym} 960 760 0 0 {name=RD9 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 960 730 0 1 {name=p111 lab=sd8}
C {lab_pin.sym} 960 790 0 0 {name=p112 lab=sd9}
C {sg13g2_pr/rppd.sym} 1080 760 0 0 {name=RD10 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 1080 730 0 1 {name=p113 lab=sd9}
C {lab_pin.sym} 1080 790 0 0 {name=p114 lab=sd10}
C {sg13g2_pr/rppd.sym} 1200 760 0 0 {name=RD11 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 1200 730 0 1 {name=p115 lab=sd10}
C {lab_pin.sym} 1200 790 0 0 {name=p116 lab=sd11}
C {sg13g2_pr/rppd.sym} 1320 760 0 0 {name=RD12 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=54.75e-6 body=vss}
C {lab_pin.sym} 1320 730 0 1 {name=p117 lab=sd11}
C {lab_pin.sym} 1320 790 0 0 {name=p118 lab=vss}
T {Widlar degeneration, 12 units in series, 169.6 kohm like one 660 um unit, 85 mV at 0.5 uA} -20 820 0 0 0.18 0.18 {}
