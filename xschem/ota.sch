v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fvf, inp side} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mfp l=0.4u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=yp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {4x the first cut at 120 uA: its noise adds to the input devices' with 1/gm} 40 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbp l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=yp}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {10 bias units, about 120 uA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mcp l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=yp}
C {lab_pin.sym} 20 -570 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=vdd}
T {feeds follower and two input devices, 250 uA; narrow, so its gate swings enough to drive the opposite load while slewing} 40 -660 0 0 0.15 0.15 {}
T {fvf, inn side} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mfn l=0.4u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=yn}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mbn l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=yn}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mcn l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l22 lab=yn}
C {lab_pin.sym} 420 -570 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 420 -600 0 0 {name=l24 lab=vdd}
T {class-ab input quad, common centroid; inp devices sit on the inn follower} 800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M4a l=0.4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 820 -270 0 0 {name=l27 lab=da}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=vdd}
T {9.6 um2 a device keeps the top-plate load inside the Cp budget} 840 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M4b l=0.4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=foldp}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M4c l=0.4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 1580 -300 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1620 -270 0 0 {name=l35 lab=dc}
C {lab_pin.sym} 1620 -300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M4d l=0.4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 1980 -300 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 2020 -270 0 0 {name=l39 lab=foldn}
C {lab_pin.sym} 2020 -300 0 0 {name=l40 lab=vdd}
T {recycling mirrors 2:1, diode held at the folding-node vds by M23} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M23a l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l41 lab=da}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 820 30 0 0 {name=l43 lab=ga}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=vss}
T {density of M5, so the diode's drain sits at the folding-node level} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M24a l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=ga}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=da}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vss}
T {4 uA/um: saturated at the 0.2 V folding node, pole near 3 times the crossover} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M24b l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=foldn}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=da}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
T {k = 2} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M23c l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l53 lab=dc}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 1620 30 0 0 {name=l55 lab=gc}
C {lab_pin.sym} 1620 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M24c l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l57 lab=gc}
C {lab_pin.sym} 1580 300 0 0 {name=l58 lab=dc}
C {lab_pin.sym} 1620 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M24d l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l61 lab=foldp}
C {lab_pin.sym} 1980 300 0 0 {name=l62 lab=dc}
C {lab_pin.sym} 2020 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l64 lab=vss}
T {folding cascodes} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M5 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 lab=o1p}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 2420 30 0 0 {name=l67 lab=foldp}
C {lab_pin.sym} 2420 0 0 0 {name=l68 lab=vss}
T {vds = vgs - 0.1 V from the tracking vbnc} 2440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M6 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l69 lab=o1n}
C {lab_pin.sym} 2780 0 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 2820 30 0 0 {name=l71 lab=foldn}
C {lab_pin.sym} 2820 0 0 0 {name=l72 lab=vss}
T {pmos cascodes and quasi-floating loads} 2400 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M7 l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l73 lab=sp}
C {lab_pin.sym} 2380 -300 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 2420 -270 0 0 {name=l75 lab=o1p}
C {lab_pin.sym} 2420 -300 0 0 {name=l76 lab=vdd}
T {wide: 0.2 V vsd left to the load at 1.08 V} 2440 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M8 l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 2780 -300 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 2820 -270 0 0 {name=l79 lab=o1n}
C {lab_pin.sym} 2820 -300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=M9 l=0.8u w=21.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2380 -600 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 2420 -570 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 2420 -600 0 0 {name=l84 lab=vdd}
T {about 5x the vbl replica: the quad current less half the trim dac, so the common-mode loop idles balanced} 2440 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=M10 l=0.8u w=21.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l86 lab=gn}
C {lab_pin.sym} 2820 -570 0 0 {name=l87 lab=sn}
C {lab_pin.sym} 2820 -600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3200 -600 0 0 {name=Cgp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -630 0 0 {name=l89 lab=gp}
C {lab_pin.sym} 3200 -570 0 0 {name=l90 lab=yn}
T {0.5 pF from the opposite fvf gate node: the load copies its current swing but not the input common mode} 3220 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -600 0 0 {name=Cgn model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -630 0 0 {name=l91 lab=gn}
C {lab_pin.sym} 3500 -570 0 0 {name=l92 lab=yp}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -300 0 0 {name=Mrp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l93 lab=gp}
C {lab_pin.sym} 3180 -300 0 0 {name=l94 lab=phi1h}
C {lab_pin.sym} 3220 -270 0 0 {name=l95 lab=vbl}
C {lab_pin.sym} 3220 -300 0 0 {name=l96 lab=vss}
T {refresh in phi1; small, its charge lands on 0.4 pF} 3240 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -300 0 0 {name=Mrn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 3480 -300 0 0 {name=l98 lab=phi1h}
C {lab_pin.sym} 3520 -270 0 0 {name=l99 lab=vbl}
C {lab_pin.sym} 3520 -300 0 0 {name=l100 lab=vss}
T {first-stage common-mode loop: o1 common mode follows cmfb} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Ms1 l=0.5u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=cs}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=o1p}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=ct}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vss}
T {9 um2 in weak inversion: 1.3 mV of vt mismatch and 20 mS/mA; three times Mr1 in the same 3u fingers, one matched group with Mr1 and Mr2} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Ms2 l=0.5u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l105 lab=cs}
C {lab_pin.sym} 380 1000 0 0 {name=l106 lab=o1n}
C {lab_pin.sym} 420 1030 0 0 {name=l107 lab=ct}
C {lab_pin.sym} 420 1000 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mpd l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l110 lab=cs}
C {lab_pin.sym} 20 730 0 0 {name=l111 lab=cs}
C {lab_pin.sym} 20 700 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Mpm l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l114 lab=cs}
C {lab_pin.sym} 420 730 0 0 {name=l115 lab=cn}
C {lab_pin.sym} 420 700 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Mnd l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l117 lab=cn}
C {lab_pin.sym} 780 1000 0 0 {name=l118 lab=cn}
C {lab_pin.sym} 820 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mkp l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l121 lab=foldp}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=cnk}
C {lab_pin.sym} 1220 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l124 lab=vss}
T {each sink carries the sense pair's 43 uA; l 0.5u keeps it saturated at 0.2 V} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mkn l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l125 lab=foldn}
C {lab_pin.sym} 1580 1000 0 0 {name=l126 lab=cnk}
C {lab_pin.sym} 1620 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l128 lab=vss}
T {second stage and miller compensation} 2400 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M11 l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 2380 1000 0 0 {name=l130 lab=o1p}
C {lab_pin.sym} 2420 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l132 lab=vss}
T {0.6 mA: the rising output slews on this current alone} 2440 940 0 0 0.15 0.15 {}
T {l 0.13u: its higher threshold lifts o1 by 80 mV, room for the folding node} 2440 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=M12 l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 2780 1000 0 0 {name=l134 lab=o1n}
C {lab_pin.sym} 2820 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=M13 l=0.3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2380 700 0 0 {name=l138 lab=vbp2}
C {lab_pin.sym} 2420 730 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 2420 700 0 0 {name=l140 lab=vdd}
T {60x the vbp2 replica; slew current for cl plus cc} 2440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=M14 l=0.3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2780 700 0 0 {name=l142 lab=vbp2}
C {lab_pin.sym} 2820 730 0 0 {name=l143 lab=outn}
C {lab_pin.sym} 2820 700 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3200 800 0 0 {name=Ccp model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l145 lab=o1p}
C {lab_pin.sym} 3200 830 0 0 {name=l146 lab=mp}
T {3.2 pF: hold-loop crossover near 125 MHz at typical, no wider than settling needs} 3220 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3200 1000 0 0 {name=Rzp w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 970 0 0 {name=l147 lab=mp}
C {lab_pin.sym} 3200 1030 0 0 {name=l148 lab=outp}
T {about 2/gm of M11; a larger one lifts the crossover and the noise with it} 3220 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3500 800 0 0 {name=Ccn model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 770 0 0 {name=l149 lab=o1n}
C {lab_pin.sym} 3500 830 0 0 {name=l150 lab=mn}
C {sg13g2_pr/rppd.sym} 3500 1000 0 0 {name=Rzn w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 970 0 0 {name=l151 lab=mn}
C {lab_pin.sym} 3500 1030 0 0 {name=l152 lab=outn}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=foldp}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=foldn}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=cmfb}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=phi1h}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=vbn}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -400 -320 0 0 {name=p13 lab=vbpc}
C {ipin.sym} -400 -280 0 0 {name=p14 lab=vbl}
C {iopin.sym} -400 -240 0 0 {name=p15 lab=gp}
C {iopin.sym} -400 -200 0 0 {name=p16 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mr1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l191 lab=cr}
C {lab_pin.sym} -20 1300 0 0 {name=l192 lab=cmfb}
C {lab_pin.sym} 20 1330 0 0 {name=l193 lab=ct}
C {lab_pin.sym} 20 1300 0 0 {name=l194 lab=vss}
T {a third of the sense pair on the same tail: with Mpr at a third of Mq the sinks and sources balance at o1 = cmfb, and the loop through cn stays 10 dB below unity} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=Mr2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l195 lab=cr}
C {lab_pin.sym} 380 1300 0 0 {name=l196 lab=cmfb}
C {lab_pin.sym} 420 1330 0 0 {name=l197 lab=ct}
C {lab_pin.sym} 420 1300 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=Mpr l=0.5u w=2.66u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a third of Mq, so each source carries three times the reference pair's 12 uA} 840 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 670 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l200 lab=cr}
C {lab_pin.sym} 820 730 0 0 {name=l201 lab=cr}
C {lab_pin.sym} 820 700 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=Mqp l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l204 lab=cr}
C {lab_pin.sym} 1220 730 0 0 {name=l205 lab=foldp}
C {lab_pin.sym} 1220 700 0 0 {name=l206 lab=vdd}
T {sources cancel the sinks when o1 sits at cmfb} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mqn l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1580 700 0 0 {name=l208 lab=cr}
C {lab_pin.sym} 1620 730 0 0 {name=l209 lab=foldn}
C {lab_pin.sym} 1620 700 0 0 {name=l210 lab=vdd}
C {ipin.sym} -400 -160 0 0 {name=p17 lab=vbp2}
C {iopin.sym} -400 -120 0 0 {name=p18 lab=cn}
C {iopin.sym} -400 -80 0 0 {name=p19 lab=cnk}
T {cn and cnk are joined above the ota; apart, a bench breaks the first-stage common-mode loop there} -380 -40 0 0 0.15 0.15 {}
T {folding-node clamps} 4200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=Mlp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l400 lab=foldp}
C {lab_pin.sym} 4180 0 0 0 {name=l401 lab=foldp}
C {lab_pin.sym} 4220 30 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 4220 0 0 0 {name=l403 lab=vss}
T {off at the quiescent 0.2 V; takes the excess input current while slewing, so a cut-off cascode recovers from 0.7 V, not 1.1 V} 4240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=Mln l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l404 lab=foldn}
C {lab_pin.sym} 4580 0 0 0 {name=l405 lab=foldn}
C {lab_pin.sym} 4620 30 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 4620 0 0 0 {name=l407 lab=vss}
T {clamp current recycling: the current a cut-off cascode cannot take is mirrored into its first-stage output} 4200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=Mlmp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l420 lab=dp2}
C {lab_pin.sym} 4180 700 0 0 {name=l421 lab=foldp}
C {lab_pin.sym} 4220 730 0 0 {name=l422 lab=vss}
T {copy of the clamp: off at the quiescent folding node} 4240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 700 0 0 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 400 0 0 {name=Mldp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 430 0 0 {name=l424 lab=dp2}
C {lab_pin.sym} 4580 400 0 0 {name=l425 lab=dp2}
C {lab_pin.sym} 4620 370 0 0 {name=l426 lab=vdd}
C {lab_pin.sym} 4620 400 0 0 {name=l427 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 400 0 0 {name=Mlup l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 430 0 0 {name=l428 lab=o1p}
C {lab_pin.sym} 4980 400 0 0 {name=l429 lab=dp2}
C {lab_pin.sym} 5020 370 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 5020 400 0 0 {name=l431 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 100 0 0 {name=Mbkp l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 130 0 0 {name=l432 lab=dp2}
C {lab_pin.sym} 4580 100 0 0 {name=l433 lab=foldp}
C {lab_pin.sym} 4620 70 0 0 {name=l434 lab=vdd}
C {lab_pin.sym} 4620 100 0 0 {name=l435 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 700 0 0 {name=Mlmn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 670 0 0 {name=l436 lab=dn2}
C {lab_pin.sym} 5380 700 0 0 {name=l437 lab=foldn}
C {lab_pin.sym} 5420 730 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 5420 700 0 0 {name=l439 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 400 0 0 {name=Mldn l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 430 0 0 {name=l440 lab=dn2}
C {lab_pin.sym} 5780 400 0 0 {name=l441 lab=dn2}
C {lab_pin.sym} 5820 370 0 0 {name=l442 lab=vdd}
C {lab_pin.sym} 5820 400 0 0 {name=l443 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 400 0 0 {name=Mlun l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 430 0 0 {name=l444 lab=o1n}
C {lab_pin.sym} 6180 400 0 0 {name=l445 lab=dn2}
C {lab_pin.sym} 6220 370 0 0 {name=l446 lab=vdd}
C {lab_pin.sym} 6220 400 0 0 {name=l447 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 100 0 0 {name=Mbkn l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 130 0 0 {name=l448 lab=dn2}
C {lab_pin.sym} 5780 100 0 0 {name=l449 lab=foldn}
C {lab_pin.sym} 5820 70 0 0 {name=l450 lab=vdd}
C {lab_pin.sym} 5820 100 0 0 {name=l451 lab=vdd}
T {1:1 into o1, so the first stage pulls its output up as hard as the recycling mirror pulls it down} 5040 340 0 0 0.15 0.15 {}
T {reset gated by its own folding node: hard on at rest, so the clamp's hot leakage stays out of o1, and weak while the node sits at the clamp, so the clamp current is recycled until slewing ends} 4640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mt1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l500 lab=ct}
C {lab_pin.sym} -20 1600 0 0 {name=l501 lab=vbn}
C {lab_pin.sym} 20 1630 0 0 {name=l502 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l503 lab=vss}
T {shared tail, 3 bias units each: the quad only splits 55 uA, so no threshold sets the mirror currents} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Mt2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l504 lab=ct}
C {lab_pin.sym} 380 1600 0 0 {name=l505 lab=vbn}
C {lab_pin.sym} 420 1630 0 0 {name=l506 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l507 lab=vss}
