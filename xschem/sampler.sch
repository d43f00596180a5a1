v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 70 0 0 {name=p1 lab=vinp}
C {ipin.sym} 720 70 0 0 {name=p2 lab=vinn}
C {iopin.sym} 0 -30 0 0 {name=p3 lab=topp}
C {iopin.sym} 1000 -30 0 0 {name=p4 lab=topn}
C {iopin.sym} 320 70 0 0 {name=p5 lab=outp}
C {iopin.sym} 1320 70 0 0 {name=p6 lab=outn}
C {ipin.sym} 320 -170 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -320 100 0 0 {name=p8 lab=phi1h}
C {ipin.sym} 280 100 0 0 {name=p9 lab=phi2h}
C {ipin.sym} 280 -200 0 0 {name=p10 lab=phi1a_b}
C {iopin.sym} -280 100 0 0 {name=p11 lab=vss}
T {sampler, positive side} -300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=botp}
T {Cs 1.00 pF, 25.77 um square at 1.5 fF/um2 and 0.04 fF/um edge} 40 -20 0 0 0.2 0.2 {}
T {top plate (PLUS) faces the OTA input} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 0 {name=l2 lab=botp}
T {input switch, 20u gives 112 to 140 ohm} -560 160 0 0 0.2 0.2 {}
T {over 0.4 to 0.8 V at ss_hot, so the spread is 28 ohm} -560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l3 lab=botp}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=vss}
T {flip switch, same as the input switch} 360 160 0 0 0.2 0.2 {}
T {its Ron sits inside the hold loop} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 320 -200 0 0 {name=l6 lab=vss}
T {top-plate switch, 10u for 225 ohm at vcmi 0.3 V, ss_cold} 360 -260 0 0 0.2 0.2 {}
T {no wider, its charge lands on the top plate} 360 -240 0 0 0.2 0.2 {}
T {sampler, negative side} 700 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=botn}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M4 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l16 lab=phi1h}
C {lab_pin.sym} 720 130 0 0 {name=l17 lab=botn}
C {lab_pin.sym} 720 100 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M5 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l19 lab=phi2h}
C {lab_pin.sym} 1320 130 0 0 {name=l20 lab=botn}
C {lab_pin.sym} 1320 100 0 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l22 lab=phi1a_b}
C {lab_pin.sym} 1320 -230 0 0 {name=l23 lab=topn}
C {lab_pin.sym} 1320 -170 0 0 {name=l24 lab=vcmi}
C {lab_pin.sym} 1320 -200 0 0 {name=l25 lab=vss}
T {differential short of the top plates} 500 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M7 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l90 lab=topp}
C {lab_pin.sym} 580 -500 0 0 {name=l91 lab=phi1a_b}
C {lab_pin.sym} 620 -470 0 0 {name=l92 lab=topn}
C {lab_pin.sym} 620 -500 0 0 {name=l93 lab=vss}
T {30u: shorts the kick of the new input, which the open-loop ota would otherwise slew on; wider injects more charge. An odd finger count gives topp and topn equal junctions} 640 -560 0 0 0.2 0.2 {}
