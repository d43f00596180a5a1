v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 220 200 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 30 0 0 {name=p2 lab=outp}
C {ipin.sym} 1200 30 0 0 {name=p3 lab=outn}
C {ipin.sym} 220 170 0 0 {name=p4 lab=vcm}
C {ipin.sym} 220 -230 0 0 {name=p5 lab=vbcm}
C {opin.sym} 0 -30 0 0 {name=p6 lab=cmfb}
C {ipin.sym} 180 200 0 0 {name=p7 lab=phi1h}
C {ipin.sym} 580 200 0 0 {name=p8 lab=phi2h}
T {positive output} -100 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {sense cap, 100 fF as 8.11 um square} 20 60 0 0 0.2 0.2 {}
T {top plates face cmfb, the high-impedance side} 20 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l1 lab=rbp}
C {lab_pin.sym} 400 30 0 0 {name=l2 lab=rap}
T {refresh cap equal to the sense cap: half a start-up error is left after each period} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=rap}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l4 lab=outp}
C {lab_pin.sym} 620 230 0 0 {name=l5 lab=rap}
C {lab_pin.sym} 620 200 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=phi1h}
C {lab_pin.sym} 220 -170 0 0 {name=l8 lab=rbp}
C {lab_pin.sym} 220 -200 0 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=phi2h}
C {lab_pin.sym} 620 -230 0 0 {name=l11 lab=cmfb}
C {lab_pin.sym} 620 -170 0 0 {name=l12 lab=rbp}
C {lab_pin.sym} 620 -200 0 0 {name=l13 lab=vss}
T {near-minimum hv switches to keep the injected charge small} 260 -300 0 0 0.2 0.2 {}
T {6 kohm at ss_hot, two in series settle 100 fF in 1.2 ns} 260 -280 0 0 0.2 0.2 {}
T {negative output} 1100 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l18 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=rbn}
C {lab_pin.sym} 1600 30 0 0 {name=l20 lab=ran}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l21 lab=phi1h}
C {lab_pin.sym} 1420 170 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 1420 230 0 0 {name=l23 lab=ran}
C {lab_pin.sym} 1420 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l25 lab=phi2h}
C {lab_pin.sym} 1820 170 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=ran}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l29 lab=phi1h}
C {lab_pin.sym} 1420 -230 0 0 {name=l30 lab=vbcm}
C {lab_pin.sym} 1420 -170 0 0 {name=l31 lab=rbn}
C {lab_pin.sym} 1420 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l33 lab=phi2h}
C {lab_pin.sym} 1820 -230 0 0 {name=l34 lab=cmfb}
C {lab_pin.sym} 1820 -170 0 0 {name=l35 lab=rbn}
C {lab_pin.sym} 1820 -200 0 0 {name=l36 lab=vss}
