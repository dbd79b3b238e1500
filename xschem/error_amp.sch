v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier second stage} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p2 lab=tail}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=o1}
C {opin.sym} -200 -120 0 0 {name=p4 lab=pg}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=pb}
T {Tail, second stage and compensation} 0 -60 0 0 0.35 0.35 {}
C {symbols/hv_pmos.sym} 0 0 0 0 {name=MPT w=18u l=10u ng=2}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=pb}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=vdd}
T {tail 6 uA, 12 x MPB, IC 35} -20 40 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 300 0 0 0 {name=MN6L w=12u l=2u ng=4}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=s6}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=o1}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=vss}
T {second stage 9 uA, IC 6, VGS near the degenerated load} 280 40 0 0 0.18 0.18 {}
C {symbols/hv_nmos.sym} 600 0 0 0 {name=MN6U w=230u l=0.5u ng=23}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=pg}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=o1}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=s6}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=vss}
T {composite upper, IC 0.06, Miller node limit 0.01} 580 40 0 0 0.18 0.18 {}
C {symbols/hv_pmos.sym} 900 0 0 0 {name=MP7 w=27u l=10u ng=3}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=pb}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=pg}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=vdd}
T {load 9 uA, 18 x MPB} 880 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RZ model=rppd spiceprefix=X b=0 m=1 w=0.5e-6 l=180e-6 body=vss}
C {lab_pin.sym} 1200 -30 0 1 {name=p22 lab=o1}
C {lab_pin.sym} 1200 30 0 0 {name=p23 lab=cz}
T {nulling 94 kohm, zero near 160 kHz for phase lead} 1180 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CC model=cap_cmim spiceprefix=X m=1 w=85e-6 l=85e-6}
C {lab_pin.sym} 1500 -30 0 1 {name=p24 lab=cz}
C {lab_pin.sym} 1500 30 0 0 {name=p25 lab=pg}
T {Miller 10.9 pF, small because it sets the slew of o1 at wake-up} 1480 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=CW1 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 0 130 0 1 {name=p26 lab=pg}
C {lab_pin.sym} 0 190 0 0 {name=p27 lab=vss}
T {output route} -20 200 0 0 0.18 0.18 {}
