v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier input pair} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=in_d}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=in_o}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=tail}
C {opin.sym} -200 -100 0 0 {name=p5 lab=o1}
T {PMOS composite input pair} 0 -60 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 0 0 0 {name=MP1L1 w=400u l=10u ng=40}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=in_d}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=s1a}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=vdd}
T {IC 1.6 over 2 x 10 um, 8000 um2 a side for 0.07 mV dVT} -20 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 300 0 0 0 {name=MP1L2 w=400u l=10u ng=40}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=s1a}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=in_d}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=vdd}
C {symbols/hv_pmos.sym} 600 0 0 0 {name=MP1U w=200u l=0.5u ng=20}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=s1}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=in_d}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=d1}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=vdd}
T {composite upper, IC 0.07} 580 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 900 0 0 0 {name=MP2L1 w=400u l=10u ng=40}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=in_o}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=s2a}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=vdd}
T {IC 1.6, well at vdd for headroom} 880 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 1200 0 0 0 {name=MP2L2 w=400u l=10u ng=40}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 lab=s2a}
C {lab_pin.sym} 1180 0 0 0 {name=p23 lab=in_o}
C {lab_pin.sym} 1220 30 0 1 {name=p24 lab=s2}
C {lab_pin.sym} 1220 0 0 1 {name=p25 lab=vdd}
C {symbols/hv_pmos.sym} 1500 0 0 0 {name=MP2U w=200u l=0.5u ng=20}
C {lab_pin.sym} 1520 -30 0 1 {name=p26 lab=s2}
C {lab_pin.sym} 1480 0 0 0 {name=p27 lab=in_o}
C {lab_pin.sym} 1520 30 0 1 {name=p28 lab=o1}
C {lab_pin.sym} 1520 0 0 1 {name=p29 lab=vdd}
T {composite upper, IC 0.07} 1480 40 0 0 0.18 0.18 {}
T {NMOS mirror load} 0 220 0 0 0.35 0.35 {}
C {symbols/hv_nmos.sym} 0 280 0 0 {name=MN1A w=80u l=10u ng=8}
C {lab_pin.sym} 20 250 0 1 {name=p30 lab=d1}
C {lab_pin.sym} -20 280 0 0 {name=p31 lab=d1}
C {lab_pin.sym} 20 310 0 1 {name=p32 lab=m1}
C {lab_pin.sym} 20 280 0 1 {name=p33 lab=vss}
T {IC 4 over 2 x 10 um at 3 uA} -20 320 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 300 280 0 0 {name=MN1B w=80u l=10u ng=8}
C {lab_pin.sym} 320 250 0 1 {name=p34 lab=m1}
C {lab_pin.sym} 280 280 0 0 {name=p35 lab=d1}
C {lab_pin.sym} 320 310 0 1 {name=p36 lab=r1s}
C {lab_pin.sym} 320 280 0 1 {name=p37 lab=vss}
C {symbols/hv_nmos.sym} 600 280 0 0 {name=MN2A w=80u l=10u ng=8}
C {lab_pin.sym} 620 250 0 1 {name=p38 lab=o1}
C {lab_pin.sym} 580 280 0 0 {name=p39 lab=d1}
C {lab_pin.sym} 620 310 0 1 {name=p40 lab=m2}
C {lab_pin.sym} 620 280 0 1 {name=p41 lab=vss}
C {symbols/hv_nmos.sym} 900 280 0 0 {name=MN2B w=80u l=10u ng=8}
C {lab_pin.sym} 920 250 0 1 {name=p42 lab=m2}
C {lab_pin.sym} 880 280 0 0 {name=p43 lab=d1}
C {lab_pin.sym} 920 310 0 1 {name=p44 lab=r2s}
C {lab_pin.sym} 920 280 0 1 {name=p45 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 280 0 0 {name=RS1 model=rppd spiceprefix=X b=0 m=1 w=4e-6 l=708e-6 body=vss}
C {lab_pin.sym} 1500 250 0 1 {name=p48 lab=r1s}
C {lab_pin.sym} 1500 310 0 0 {name=p49 lab=vss}
T {degeneration 46 kohm, 0.14 V, divides the load's dVT share by 2.7} 1480 320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 280 0 0 {name=RS2 model=rppd spiceprefix=X b=0 m=1 w=4e-6 l=708e-6 body=vss}
C {lab_pin.sym} 1800 250 0 1 {name=p50 lab=r2s}
C {lab_pin.sym} 1800 310 0 0 {name=p51 lab=vss}
T {4 um wide, so its own mismatch stays near 0.02 mV} 1780 320 0 0 0.18 0.18 {}
