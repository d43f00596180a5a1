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
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=botp}
C {lab_pin.sym} 0 330 0 0 {name=l8 lab=vss}
T {bottom plate to substrate} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l9 lab=topp}
C {lab_pin.sym} -200 -170 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 -200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -500 -230 0 0 {name=l11 lab=vinp}
C {lab_pin.sym} -500 -170 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 600 330 0 0 {name=l14 lab=vss}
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
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l26 lab=botn}
C {lab_pin.sym} 1000 330 0 0 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l28 lab=topn}
C {lab_pin.sym} 800 -170 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l30 lab=vinn}
C {lab_pin.sym} 500 -170 0 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 1600 330 0 0 {name=l33 lab=vss}
T {shared lines} -300 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 600 0 0 {name=C11 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=l34 lab=phi1h}
C {lab_pin.sym} -200 630 0 0 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C12 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=phi2h}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C13 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l38 lab=phi1a_b}
C {lab_pin.sym} 200 630 0 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l40 lab=vcmi}
C {lab_pin.sym} 400 630 0 0 {name=l41 lab=vss}
T {phase and vcmi lines span both sides, about 70 um} -160 680 0 0 0.2 0.2 {}
T {differential short of the top plates} 500 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M7 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l90 lab=topp}
C {lab_pin.sym} 580 -500 0 0 {name=l91 lab=phi1a_b}
C {lab_pin.sym} 620 -470 0 0 {name=l92 lab=topn}
C {lab_pin.sym} 620 -500 0 0 {name=l93 lab=vss}
T {30u: shorts the kick of the new input, which the open-loop ota would otherwise slew on; wider injects more charge. An odd finger count gives topp and topn equal junctions} 640 -560 0 0 0.2 0.2 {}
