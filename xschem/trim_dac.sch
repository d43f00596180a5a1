v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} 220 730 0 0 {name=p2 lab=vss}
C {ipin.sym} 180 700 0 0 {name=p3 lab=trim0}
C {ipin.sym} 380 700 0 0 {name=p4 lab=trim1}
C {ipin.sym} 580 700 0 0 {name=p5 lab=trim2}
C {ipin.sym} 780 700 0 0 {name=p6 lab=trim3}
C {ipin.sym} 980 700 0 0 {name=p7 lab=trim4}
C {iopin.sym} -20 -300 0 0 {name=p8 lab=iref}
C {iopin.sym} 220 30 0 0 {name=p9 lab=foldp}
C {iopin.sym} 220 230 0 0 {name=p10 lab=foldn}
T {reference and unit sources} -100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MD[3:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
T {diode of four units, so Iu = Iref/4, about 0.78 uA from the 3.1 uA sink in bias} -260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MU0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 220 -330 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l6 lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MU1[1:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 420 -330 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l10 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MU2[3:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 620 -330 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l14 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MU3[7:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 820 -330 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l18 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MU4[15:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 1020 -330 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l22 lab=s4}
T {units 2u/4u, 8 um2 each for a current sigma of 0.7%, well under 1.2%} 200 -440 0 0 0.2 0.2 {}
T {bit k owns 2^k separate units, each with its own mismatch draw} 200 -420 0 0 0.2 0.2 {}
T {steering switches} -100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l23 lab=trim0_b}
C {lab_pin.sym} 220 -30 0 0 {name=l24 lab=s0}
C {lab_pin.sym} 220 0 0 0 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=s0}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=trim1_b}
C {lab_pin.sym} 420 -30 0 0 {name=l30 lab=s1}
C {lab_pin.sym} 420 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l32 lab=foldp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=trim1}
C {lab_pin.sym} 420 170 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 420 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=foldn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=trim2_b}
C {lab_pin.sym} 620 -30 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 620 0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l40 lab=foldp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MSN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=trim2}
C {lab_pin.sym} 620 170 0 0 {name=l42 lab=s2}
C {lab_pin.sym} 620 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l44 lab=foldn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSP3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=trim3_b}
C {lab_pin.sym} 820 -30 0 0 {name=l46 lab=s3}
C {lab_pin.sym} 820 0 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l48 lab=foldp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MSN3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=trim3}
C {lab_pin.sym} 820 170 0 0 {name=l50 lab=s3}
C {lab_pin.sym} 820 200 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l52 lab=foldn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSP4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=trim4_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l54 lab=s4}
C {lab_pin.sym} 1020 0 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l56 lab=foldp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MSN4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l57 lab=trim4}
C {lab_pin.sym} 1020 170 0 0 {name=l58 lab=s4}
C {lab_pin.sym} 1020 200 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l60 lab=foldn}
T {0.3u of switch per unit keeps s0 to s4 at one level} 1100 -20 0 0 0.2 0.2 {}
T {the switches cascode the units, so a fold node sees only their drains} 1100 0 0 0 0.2 0.2 {}
T {trimk high steers bit k to foldp} 1100 200 0 0 0.2 0.2 {}
T {bit inverters} -100 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l61 lab=trim0}
C {lab_pin.sym} 220 470 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l64 lab=trim0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l65 lab=trim0_b}
C {lab_pin.sym} 220 700 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l67 lab=trim1}
C {lab_pin.sym} 420 470 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l70 lab=trim1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l71 lab=trim1_b}
C {lab_pin.sym} 420 700 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 420 730 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 620 470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l77 lab=trim2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l78 lab=trim2_b}
C {lab_pin.sym} 620 700 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 730 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l81 lab=trim3}
C {lab_pin.sym} 820 470 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 530 0 0 {name=l84 lab=trim3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l85 lab=trim3_b}
C {lab_pin.sym} 820 700 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 820 730 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l88 lab=trim4}
C {lab_pin.sym} 1020 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 500 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 530 0 0 {name=l91 lab=trim4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l92 lab=trim4_b}
C {lab_pin.sym} 1020 700 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1020 730 0 0 {name=l94 lab=vss}
T {wire loads} -100 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l95 lab=foldp}
C {lab_pin.sym} 0 1030 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l97 lab=foldn}
C {lab_pin.sym} 200 1030 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l99 lab=iref}
C {lab_pin.sym} 400 1030 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l101 lab=s0}
C {lab_pin.sym} 600 1030 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l103 lab=s1}
C {lab_pin.sym} 800 1030 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l105 lab=s2}
C {lab_pin.sym} 1000 1030 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l107 lab=s3}
C {lab_pin.sym} 1200 1030 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l109 lab=s4}
C {lab_pin.sym} 1400 1030 0 0 {name=l110 lab=vss}
T {iref runs past all 35 units} 380 1060 0 0 0.2 0.2 {}
