v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT npn array} 0 -260 0 0 0.5 0.5 {}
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
T {Dummies} 0 380 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 1 {name=p39 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=p40 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=p42 lab=vss}
T {dummy, outer ring} -20 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 300 440 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 410 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=p44 lab=vss}
C {lab_pin.sym} 320 470 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 320 440 0 1 {name=p46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 440 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 410 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 580 440 0 0 {name=p48 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=p50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 440 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 410 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=p52 lab=vss}
C {lab_pin.sym} 920 470 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=p54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 440 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 410 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 1180 440 0 0 {name=p56 lab=vss}
C {lab_pin.sym} 1220 470 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=p58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 440 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 410 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=p60 lab=vss}
C {lab_pin.sym} 1520 470 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 1520 440 0 1 {name=p62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=p63 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=p64 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=p66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=QD8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 570 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=p68 lab=vss}
C {lab_pin.sym} 320 630 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=p70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QD9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=p72 lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=p74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QD10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 570 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=p76 lab=vss}
C {lab_pin.sym} 920 630 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=p78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QD11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=p80 lab=vss}
C {lab_pin.sym} 1220 630 0 1 {name=p81 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=p82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QD12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 570 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=p84 lab=vss}
C {lab_pin.sym} 1520 630 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=p86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 760 0 0 {name=QD13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 730 0 1 {name=p87 lab=vss}
C {lab_pin.sym} -20 760 0 0 {name=p88 lab=vss}
C {lab_pin.sym} 20 790 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=p90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 760 0 0 {name=QD14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 730 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 280 760 0 0 {name=p92 lab=vss}
C {lab_pin.sym} 320 790 0 1 {name=p93 lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=p94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 760 0 0 {name=QD15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 730 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 580 760 0 0 {name=p96 lab=vss}
C {lab_pin.sym} 620 790 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 620 760 0 1 {name=p98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 760 0 0 {name=QD16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 730 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 880 760 0 0 {name=p100 lab=vss}
C {lab_pin.sym} 920 790 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 920 760 0 1 {name=p102 lab=vss}
