v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT npn array} 0 -260 0 0 0.5 0.5 {}
T {The 16 dummies of the 5 x 5 array are drawn with every pin on vss and are left out here,
because LVS drops shorted dummies and their floating internal nodes stop the operating point.} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=va}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vq2}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
T {Matched pair 1:8, both diode-connected} 0 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=p3 lab=va}
C {lab_pin.sym} -20 0 0 0 {name=p4 lab=va}
C {lab_pin.sym} 20 30 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p6 lab=vss}
T {Q1, one unit, centre of the 5 x 5 array} -20 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=p7 lab=vq2}
C {lab_pin.sym} 280 0 0 0 {name=p8 lab=vq2}
C {lab_pin.sym} 320 30 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=p10 lab=vss}
T {Q2 unit, ring around Q1} 280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=p11 lab=vq2}
C {lab_pin.sym} 580 0 0 0 {name=p12 lab=vq2}
C {lab_pin.sym} 620 30 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=p15 lab=vq2}
C {lab_pin.sym} 880 0 0 0 {name=p16 lab=vq2}
C {lab_pin.sym} 920 30 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=p19 lab=vq2}
C {lab_pin.sym} 1180 0 0 0 {name=p20 lab=vq2}
C {lab_pin.sym} 1220 30 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=p23 lab=vq2}
C {lab_pin.sym} 1480 0 0 0 {name=p24 lab=vq2}
C {lab_pin.sym} 1520 30 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=p26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 130 0 1 {name=p27 lab=vq2}
C {lab_pin.sym} -20 160 0 0 {name=p28 lab=vq2}
C {lab_pin.sym} 20 190 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=p30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 160 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 130 0 1 {name=p31 lab=vq2}
C {lab_pin.sym} 280 160 0 0 {name=p32 lab=vq2}
C {lab_pin.sym} 320 190 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=p34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 160 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 130 0 1 {name=p35 lab=vq2}
C {lab_pin.sym} 580 160 0 0 {name=p36 lab=vq2}
C {lab_pin.sym} 620 190 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 620 160 0 1 {name=p38 lab=vss}
