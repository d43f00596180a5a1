v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vddio}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=in}
C {opin.sym} -400 -60 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=inb}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {inverse phase on vdd, lv only
drives the 12u hv gate in about 0.1 ns} -100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vddio}
C {lab_pin.sym} 320 -170 0 0 {name=l10 lab=latch_b}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=latch}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vddio}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l13 lab=vddio}
C {lab_pin.sym} 520 -170 0 0 {name=l14 lab=latch}
C {lab_pin.sym} 480 -200 0 0 {name=l15 lab=latch_b}
C {lab_pin.sym} 520 -200 0 0 {name=l16 lab=vddio}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M5 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=latch_b}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=in}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M6 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=latch}
C {lab_pin.sym} 520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
T {cross-coupled pair kept narrow so the pull-downs win} 200 -340 0 0 0.2 0.2 {}
T {pull-downs see only vdd on an hv gate, hence 12u
ss, 0 C, vdd 1.08 V, vddio 3.6 V, drain at vddio/2:
M5 or M6 sinks 303 uA against 127 uA from M3 or M4 (ratio 2.4)
ratio 3.1 at ss_cold, 3.3 at ss_hot, 4.8 at tt, 6.1 at ff_cold} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=vddio}
C {lab_pin.sym} 820 -170 0 0 {name=l26 lab=out_b}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=latch}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=vddio}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=out_b}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=latch}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vss}
T {equal widths put the trip point low
to catch the slow rise of latch early} 700 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M9 l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l33 lab=vddio}
C {lab_pin.sym} 1020 -170 0 0 {name=l34 lab=out}
C {lab_pin.sym} 980 -200 0 0 {name=l35 lab=out_b}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=vddio}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M10 l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1020 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=out_b}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=vss}
T {driver for 0.3 pF of switch gates
10-90% under 0.7 ns at ss_hot} 950 -340 0 0 0.2 0.2 {}
