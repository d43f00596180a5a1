v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input diode: ibias pin is the nmos bias line vbn} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit: 10 uA at 2u/1u} 40 -60 0 0 0.15 0.15 {}
T {load-gate level vbl} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mb1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbl}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Ml l=0.8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=vbl}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=vbl}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
T {1/9 of the load M9} 440 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=Cdl model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l13 lab=vbl}
C {lab_pin.sym} 400 330 0 0 {name=l14 lab=vss}
T {absorbs the refresh kick} 420 240 0 0 0.15 0.15 {}
T {stage-2 pmos gate vbp2} 800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mb2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=vbp2}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=Mc l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l20 lab=vbp2}
C {lab_pin.sym} 820 -270 0 0 {name=l21 lab=vbp2}
C {lab_pin.sym} 820 -300 0 0 {name=l22 lab=vdd}
T {1/60 of M13} 840 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=Cdc model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l23 lab=vbp2}
C {lab_pin.sym} 800 330 0 0 {name=l24 lab=vss}
T {pmos cascode gate vbpc} 1200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mb3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mpc l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=vdd}
T {weak diode: about 0.25 V vsd left under the cascode} 1240 -360 0 0 0.15 0.15 {}
T {top-plate level vcmi} 1600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=Rr w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1600 -570 0 0 {name=l34 lab=xr}
T {0.3 V at 20 uA: the vsd left to the fvf feedback device, with the replica gap at slow and cold} 1620 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=Mr l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l35 lab=xr}
C {lab_pin.sym} 1580 -300 0 0 {name=l36 lab=vcmi}
C {lab_pin.sym} 1620 -270 0 0 {name=l37 lab=vcmi}
C {lab_pin.sym} 1620 -300 0 0 {name=l38 lab=vdd}
T {input-device density, body at vdd like the quad} 1640 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mb4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l39 lab=vcmi}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1620 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=Cdv model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l43 lab=vcmi}
C {lab_pin.sym} 1600 330 0 0 {name=l44 lab=vss}
T {0.6 pF holds vcmi while the top plates reset} 1620 240 0 0 0.15 0.15 {}
T {nmos cascode gate vbnc} 2000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mb5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1980 0 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 2020 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=Mp0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 2020 -270 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 2020 -300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=Mp1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 2420 -270 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 2420 -300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rnc w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l57 lab=vbnc}
C {lab_pin.sym} 2400 30 0 0 {name=l58 lab=vnr}
T {0.1 V at 40 uA: each folding cascode keeps vds = vgs - 0.1 V above the stage-2 gate level} 2420 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=Mn3 l=0.13u w=4.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l59 lab=vnr}
C {lab_pin.sym} 2380 300 0 0 {name=l60 lab=vnr}
C {lab_pin.sym} 2420 330 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l201 lab=vss}
T {copy of Mn2, four fingers against vt mismatch: tracks the first-stage output level over process and temperature} 2440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=Cdn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l202 lab=vbnc}
C {lab_pin.sym} 2600 30 0 0 {name=l203 lab=vss}
T {holds vbnc against the folding-node kick} 2620 -60 0 0 0.15 0.15 {}
T {trim reference sink} 2800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Mb6 l=1u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 2780 0 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2820 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l64 lab=vss}
T {about 3 uA: the dac step is 0.5 mV at the macro input} 2840 -60 0 0 0.15 0.15 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -680 0 0 {name=p4 lab=vbnc}
C {opin.sym} -400 -640 0 0 {name=p5 lab=vbpc}
C {opin.sym} -400 -600 0 0 {name=p6 lab=vbl}
C {opin.sym} -400 -560 0 0 {name=p7 lab=vbcm}
C {opin.sym} -400 -520 0 0 {name=p8 lab=vcmi}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=iref}
T {cmfb reference vbcm: stage-2 nmos gate at the stage-2 current density} 3200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=Mc2 l=0.3u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=l76 lab=vbp2}
C {lab_pin.sym} 3220 -270 0 0 {name=l77 lab=vbcm}
C {lab_pin.sym} 3220 -300 0 0 {name=l78 lab=vdd}
T {eight copies of Mc, in one row with it} 3240 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=Mn2 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l79 lab=vbcm}
C {lab_pin.sym} 3180 0 0 0 {name=l80 lab=vbcm}
C {lab_pin.sym} 3220 30 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l82 lab=vss}
T {2/15 of M11 by current at the density that centres the output common mode over the corners; 1.25 um2 against vt mismatch} 3240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=Cdm model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l83 lab=vbcm}
C {lab_pin.sym} 3600 30 0 0 {name=l84 lab=vss}
C {opin.sym} -400 -440 0 0 {name=p10 lab=vbp2}
