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
T {unit sources} -100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MU0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l3 lab=u}
C {lab_pin.sym} 220 -330 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l6 lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MU1[1:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=u}
C {lab_pin.sym} 420 -330 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l10 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MU2[3:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l11 lab=u}
C {lab_pin.sym} 620 -330 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l14 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MU3[7:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l15 lab=u}
C {lab_pin.sym} 820 -330 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l18 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MU4[15:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l19 lab=u}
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
T {unit reference: the step follows the input stage gm} -1700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -1700 -700 0 0 {name=Rt w=0.5e-6 l=23e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1700 -730 0 0 {name=lr1 lab=vdd}
C {lab_pin.sym} -1700 -670 0 0 {name=lr2 lab=st}
T {0.2 V of tail headroom; rhigh like Rtail, so the tail is a fixed multiple of iref} -1680 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -450 0 0 {name=MG l=0.4u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1720 -450 0 0 {name=lr3 lab=ga}
C {lab_pin.sym} -1680 -480 0 0 {name=lr4 lab=st}
C {lab_pin.sym} -1680 -450 0 0 {name=lr5 lab=vdd}
C {lab_pin.sym} -1680 -420 0 0 {name=lr6 lab=ga}
T {input-device density at iref: ga sits one input vsg below st} -1660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1700 -200 0 0 {name=Rdh w=1e-6 l=9.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1700 -230 0 0 {name=lr7 lab=ga}
C {lab_pin.sym} -1700 -170 0 0 {name=lr8 lab=dm}
C {sg13g2_pr/rppd.sym} -1700 50 0 0 {name=Rdp w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1700 20 0 0 {name=lr9 lab=dm}
C {lab_pin.sym} -1700 80 0 0 {name=lr10 lab=iref}
T {dv = ga - iref, 56 mV; the rhigh two thirds cancel the rise of iref and of the} -1680 -260 0 0 0.2 0.2 {}
T {tail with temperature, so the step holds 0.5 mV from 0 to 85 C} -1680 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1100 -700 0 0 {name=Rtail w=1e-6 l=7.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 -730 0 0 {name=lr11 lab=vdd}
C {lab_pin.sym} -1100 -670 0 0 {name=lr12 lab=rs}
T {20 uA tail; wide against rhigh mismatch} -1080 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -450 0 0 {name=MRA l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -450 0 0 {name=lr13 lab=iref}
C {lab_pin.sym} -1080 -480 0 0 {name=lr14 lab=rs}
C {lab_pin.sym} -1080 -450 0 0 {name=lr15 lab=vdd}
C {lab_pin.sym} -1080 -420 0 0 {name=lr16 lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -450 0 0 {name=MRB l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -450 0 0 {name=lr17 lab=ga}
C {lab_pin.sym} -780 -480 0 0 {name=lr18 lab=rs}
C {lab_pin.sym} -780 -450 0 0 {name=lr19 lab=vdd}
C {lab_pin.sym} -780 -420 0 0 {name=lr20 lab=nb}
T {replica of the input quad: l 0.4u, 2.5 uA/um and body at vdd, so its gm follows} -1060 -530 0 0 0.2 0.2 {}
T {the input stage's over temperature and process} -1060 -510 0 0 0.2 0.2 {}
T {two 2u fingers each, drawn A B B A so the pair shares its centroid} -1060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -150 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 -150 0 0 {name=lr21 lab=na}
C {lab_pin.sym} -1080 -180 0 0 {name=lr22 lab=na}
C {lab_pin.sym} -1080 -150 0 0 {name=lr23 lab=vss}
C {lab_pin.sym} -1080 -120 0 0 {name=lr24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -150 0 0 {name=lr25 lab=na}
C {lab_pin.sym} -780 -180 0 0 {name=lr26 lab=u}
C {lab_pin.sym} -780 -150 0 0 {name=lr27 lab=vss}
C {lab_pin.sym} -780 -120 0 0 {name=lr28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -150 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -150 0 0 {name=lr29 lab=nb}
C {lab_pin.sym} -480 -180 0 0 {name=lr30 lab=nb}
C {lab_pin.sym} -480 -150 0 0 {name=lr31 lab=vss}
C {lab_pin.sym} -480 -120 0 0 {name=lr32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -150 0 0 {name=lr33 lab=nb}
C {lab_pin.sym} -180 -180 0 0 {name=lr34 lab=p}
C {lab_pin.sym} -180 -150 0 0 {name=lr35 lab=vss}
C {lab_pin.sym} -180 -120 0 0 {name=lr36 lab=vss}
T {16 um2 each against vt mismatch; l 4u, so their drain levels matter little} -1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=MP1 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 100 0 0 {name=lr37 lab=p}
C {lab_pin.sym} -480 70 0 0 {name=lr38 lab=vdd}
C {lab_pin.sym} -480 100 0 0 {name=lr39 lab=vdd}
C {lab_pin.sym} -480 130 0 0 {name=lr40 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MP2 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=lr41 lab=p}
C {lab_pin.sym} -180 70 0 0 {name=lr42 lab=vdd}
C {lab_pin.sym} -180 100 0 0 {name=lr43 lab=vdd}
C {lab_pin.sym} -180 130 0 0 {name=lr44 lab=u}
T {unit density, so p sits at the level of u} -460 40 0 0 0.2 0.2 {}
T {drawn as eight units each in the unit array, common centroid with the bits} -460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 100 0 0 {name=MDU[7:0] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 100 0 0 {name=lr45 lab=u}
C {lab_pin.sym} -780 70 0 0 {name=lr46 lab=vdd}
C {lab_pin.sym} -780 100 0 0 {name=lr47 lab=vdd}
C {lab_pin.sym} -780 130 0 0 {name=lr48 lab=u}
T {eight units carry the MRA current less the MRB current, so Iu is an eighth of it, 0.75 uA at 27 C} -760 180 0 0 0.2 0.2 {}
