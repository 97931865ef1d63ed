v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stico_conveyor: second-generation current conveyor, Y = VSET, X = WE, Z = SUM} -400 -1000 0 0 0.4 0.4 {}
T {I_B source} 0 -940 0 0 0.3 0.3 {}
T {I_B replica} 0 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -1200 0 0 {name=RPX w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 0 -1170 0 1 {name=l130 lab=prep_s}
T {as RPO} 60 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MPX l=20u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l131 lab=prep_s}
C {lab_pin.sym} 180 -1100 0 0 {name=l132 lab=ICONVP}
C {lab_pin.sym} 220 -1070 0 1 {name=l133 lab=nref_g}
C {lab_pin.sym} 220 -1100 0 1 {name=l134 lab=VDD}
T {replica of MPO: I_B and I_B' share MPR and the bias unit, so their noise and mismatch cancel at SUM} 260 -1060 0 0 0.2 0.2 {}
T {pass device} 800 -940 0 0 0.3 0.3 {}
T {I_B' sink, fed by a replica of I_B} 0 -440 0 0 0.3 0.3 {}
T {OTA bias} 1200 -940 0 0 0.3 0.3 {}
T {folded-cascode OTA} 2000 -940 0 0 0.3 0.3 {}
C {iopin.sym} -400 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -840 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -800 0 0 {name=p3 lab=VSET}
C {iopin.sym} -400 -760 0 0 {name=p4 lab=WE}
C {iopin.sym} -400 -720 0 0 {name=p5 lab=SUM}
C {iopin.sym} -400 -680 0 0 {name=p6 lab=ICONVP}
C {iopin.sym} -400 -640 0 0 {name=p8 lab=ICONVA}
C {opin.sym} -400 -600 0 0 {name=p9 lab=OTA_OUT}
C {ipin.sym} -400 -560 0 0 {name=p10 lab=GATE}
C {sg13g2_pr/rhigh.sym} 0 -800 0 0 {name=RP1 w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -770 0 1 {name=l2 lab=pref1}
C {sg13g2_pr/rhigh.sym} 100 -800 0 0 {name=RP2 w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -830 0 1 {name=l3 lab=pref1}
C {lab_pin.sym} 100 -770 0 1 {name=l4 lab=pref2}
C {sg13g2_pr/rhigh.sym} 200 -800 0 0 {name=RP3 w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -830 0 1 {name=l5 lab=pref2}
C {lab_pin.sym} 200 -770 0 1 {name=l6 lab=pref3}
C {sg13g2_pr/rhigh.sym} 300 -800 0 0 {name=RP4 w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -830 0 1 {name=l7 lab=pref3}
C {lab_pin.sym} 300 -770 0 1 {name=l8 lab=pref4}
C {sg13g2_pr/rhigh.sym} 400 -800 0 0 {name=RP5 w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -830 0 1 {name=l9 lab=pref4}
C {lab_pin.sym} 400 -770 0 1 {name=l10 lab=pref_s}
T {5 x 250k rhigh units: 0.10 V across the 80 nA reference} 0 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPR l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l11 lab=pref_s}
C {lab_pin.sym} 380 -600 0 0 {name=l12 lab=ICONVP}
C {lab_pin.sym} 420 -570 0 1 {name=l13 lab=ICONVP}
C {lab_pin.sym} 420 -600 0 1 {name=l14 lab=VDD}
T {10u/20u: area for 1/f, since its noise is mirrored 5x} 300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -800 0 0 {name=RPO w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -830 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 600 -770 0 1 {name=l16 lab=pout_s}
T {one unit: 0.10 V at 400 nA} 560 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPO l=20u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l17 lab=pout_s}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=ICONVP}
C {lab_pin.sym} 620 -570 0 1 {name=l19 lab=WE}
C {lab_pin.sym} 620 -600 0 1 {name=l20 lab=VDD}
T {5 fingers of MPR: I_B = 400 nA, no cascode because WE is held by the loop} 520 -510 0 0 0.2 0.2 {}
T {OTA_OUT and GATE are joined outside the leaf, so that conveyor_stb can break the loop there} 740 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPASS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l23 lab=WE}
C {lab_pin.sym} 980 -600 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 1020 -570 0 1 {name=l25 lab=SUM}
C {lab_pin.sym} 1020 -600 0 1 {name=l26 lab=WE}
T {8u/0.13u in its own well: at 710 nA (ss, -20 C, 1.08 V) the gate sits
0.35 V above VSS and Vsd clears Vdsat by 0.30 V} 900 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNCR l=8u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l27 lab=nref_g}
C {lab_pin.sym} -20 -300 0 0 {name=l28 lab=nref_g}
C {lab_pin.sym} 20 -270 0 1 {name=l29 lab=nref_d}
C {lab_pin.sym} 20 -300 0 1 {name=l30 lab=VSS}
T {as MNCO: wide diode cascode, its Vgs sits below the sink's} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNR l=64u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l31 lab=nref_d}
C {lab_pin.sym} -20 -150 0 0 {name=l32 lab=nref_g}
C {lab_pin.sym} 20 -120 0 1 {name=l33 lab=nref_s}
C {lab_pin.sym} 20 -150 0 1 {name=l34 lab=VSS}
T {as MNO, 1:1 at 400 nA: a ratio would multiply this branch's noise into I_B'} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RN1 w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l35 lab=nref_s}
C {lab_pin.sym} 200 30 0 1 {name=l36 lab=VSS}
T {one unit: 0.10 V at 400 nA, as RNO} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNCO l=8u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l45 lab=SUM}
C {lab_pin.sym} 780 -300 0 0 {name=l46 lab=nref_g}
C {lab_pin.sym} 820 -270 0 1 {name=l47 lab=nout_d}
C {lab_pin.sym} 820 -300 0 1 {name=l48 lab=VSS}
T {5 x MNCR: holds MNO at the Vds of MNR} 860 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MNO l=64u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l49 lab=nout_d}
C {lab_pin.sym} 780 -150 0 0 {name=l50 lab=nref_g}
C {lab_pin.sym} 820 -120 0 1 {name=l51 lab=nout_s}
C {lab_pin.sym} 820 -150 0 1 {name=l52 lab=VSS}
T {5 fingers of MNR: I_B' = 400 nA} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RNO w=0.5e-6 l=84.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l53 lab=nout_s}
C {lab_pin.sym} 800 30 0 1 {name=l54 lab=VSS}
T {one unit: 0.10 V at 400 nA} 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MB3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1220 -770 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 1220 -800 0 1 {name=l58 lab=VDD}
T {0.5u/5u unit: strong inversion keeps the top sources quiet} 1140 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -800 0 0 {name=MB5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1380 -800 0 0 {name=l60 lab=vcp}
C {lab_pin.sym} 1420 -770 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 1420 -800 0 1 {name=l62 lab=VDD}
T {0.3u/10u: vcp about 0.6 V below VDD, so MP1, MP2 keep about 0.17 V of Vds at slow} 1360 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MB6 l=5u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 1620 -770 0 1 {name=l65 lab=vcn}
C {lab_pin.sym} 1620 -800 0 1 {name=l66 lab=VDD}
T {2 units of MB3: vcn rises with the folding current} 1560 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MB2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 1180 -500 0 0 {name=l68 lab=ICONVA}
C {lab_pin.sym} 1220 -470 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 -500 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=MB4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l71 lab=vcp}
C {lab_pin.sym} 1380 -500 0 0 {name=l72 lab=ICONVA}
C {lab_pin.sym} 1420 -470 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1420 -500 0 1 {name=l74 lab=VSS}
T {1u/8u copies of MB1} 1240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MB7 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l75 lab=vcn}
C {lab_pin.sym} 1580 -500 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1620 -470 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 -500 0 1 {name=l78 lab=VSS}
T {0.3u/20u: vcn leaves about 0.12 V on MN3, MN4} 1560 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MB1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l79 lab=ICONVA}
C {lab_pin.sym} 1780 -500 0 0 {name=l80 lab=ICONVA}
C {lab_pin.sym} 1820 -470 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1820 -500 0 1 {name=l82 lab=VSS}
T {1u/8u unit diode for ICONVA} 1760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=MP1 l=5u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1980 -800 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 2020 -770 0 1 {name=l85 lab=f1}
C {lab_pin.sym} 2020 -800 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MP2 l=5u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 2420 -770 0 1 {name=l89 lab=f2}
C {lab_pin.sym} 2420 -800 0 1 {name=l90 lab=VDD}
T {5 units of MB3: 475 nA each, 200 nA left for the folding branch,
whose current sets the second pole at f2 and b2} 2060 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -650 0 0 {name=MC1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 1 {name=l91 lab=f1}
C {lab_pin.sym} 1980 -650 0 0 {name=l92 lab=vcp}
C {lab_pin.sym} 2020 -620 0 1 {name=l93 lab=n1}
C {lab_pin.sym} 2020 -650 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -650 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -680 0 1 {name=l95 lab=f2}
C {lab_pin.sym} 2380 -650 0 0 {name=l96 lab=vcp}
C {lab_pin.sym} 2420 -620 0 1 {name=l97 lab=OTA_OUT}
C {lab_pin.sym} 2420 -650 0 1 {name=l98 lab=VDD}
T {2u/0.5u: folding-node pole above 40 MHz} 2060 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=M1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l99 lab=f1}
C {lab_pin.sym} 2180 -400 0 0 {name=l100 lab=VSET}
C {lab_pin.sym} 2220 -370 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 2220 -400 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=M2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l103 lab=f2}
C {lab_pin.sym} 2580 -400 0 0 {name=l104 lab=WE}
C {lab_pin.sym} 2620 -370 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 2620 -400 0 1 {name=l106 lab=VSS}
T {6u/2u input pair in weak inversion, gm about 8 uS} 2240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MT l=8u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 2380 -250 0 0 {name=l108 lab=ICONVA}
C {lab_pin.sym} 2420 -220 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2420 -250 0 1 {name=l110 lab=VSS}
T {6 units of MB1: tail about 550 nA} 2440 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l111 lab=n1}
C {lab_pin.sym} 1980 -100 0 0 {name=l112 lab=vcn}
C {lab_pin.sym} 2020 -70 0 1 {name=l113 lab=b1}
C {lab_pin.sym} 2020 -100 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l115 lab=OTA_OUT}
C {lab_pin.sym} 2580 -100 0 0 {name=l116 lab=vcn}
C {lab_pin.sym} 2620 -70 0 1 {name=l117 lab=b2}
C {lab_pin.sym} 2620 -100 0 1 {name=l118 lab=VSS}
T {0.5u/1u: small Cgs on b1, b2} 2060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 50 0 0 {name=MN3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l119 lab=b1}
C {lab_pin.sym} 1980 50 0 0 {name=l120 lab=n1}
C {lab_pin.sym} 2020 80 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2020 50 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 50 0 0 {name=MN4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 20 0 1 {name=l123 lab=b2}
C {lab_pin.sym} 2580 50 0 0 {name=l124 lab=n1}
C {lab_pin.sym} 2620 80 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2620 50 0 1 {name=l126 lab=VSS}
T {0.5u/2u wide-swing mirror: pole on n1 above 25 MHz} 2060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=CC model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 1 {name=l127 lab=OTA_OUT}
C {lab_pin.sym} 2800 -70 0 1 {name=l128 lab=VSS}
T {5.6u square: GBW about 16 MHz into the pass gate at tt} 2760 -20 0 0 0.2 0.2 {}
C {ipin.sym} -400 -520 0 0 {name=p11 lab=PRE_N}
C {ipin.sym} -400 -480 0 0 {name=p12 lab=PRE}
C {opin.sym} -400 -440 0 0 {name=p13 lab=READY}
T {precharge} 3200 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -800 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -830 0 1 {name=l135 lab=VSET}
C {lab_pin.sym} 3180 -800 0 0 {name=l136 lab=PRE_N}
C {lab_pin.sym} 3220 -770 0 1 {name=l137 lab=WE}
C {lab_pin.sym} 3220 -800 0 1 {name=l138 lab=VDD}
T {1u/0.13u: under 5 kOhm, small beside the cell's and the VSET source's
10 kOhm each, with little channel charge to leave on WE when it opens} 3140 -740 0 0 0.2 0.2 {}
T {PRE_N must open MPRE as soon as READY rises. Held closed in reset, MPRE
would carry the OTA offset over its own resistance (about 200 nA at fast)
and hand that current to the loop at the release, a step of 2 mV on WE} 3140 -680 0 0 0.2 0.2 {}
T {WE-ready latch: follows the OTA in reset, and only sets after it} 3600 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -800 0 0 {name=MDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 3580 -800 0 0 {name=l140 lab=OTA_OUT}
C {lab_pin.sym} 3620 -770 0 1 {name=l141 lab=READY}
C {lab_pin.sym} 3620 -800 0 1 {name=l142 lab=VDD}
T {4u/0.13u: wins once OTA_OUT is about 0.5 V below VDD at slow, where the
pass gate sits under 0.5 V in operation; about 5 fF on OTA_OUT} 3660 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -450 0 0 {name=MCLR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -480 0 1 {name=l143 lab=READY}
C {lab_pin.sym} 3580 -450 0 0 {name=l144 lab=PRE}
C {lab_pin.sym} 3620 -420 0 1 {name=l145 lab=clr_m}
C {lab_pin.sym} 3620 -450 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MCLR2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l147 lab=clr_m}
C {lab_pin.sym} 3580 -300 0 0 {name=l148 lab=OTA_OUT}
C {lab_pin.sym} 3620 -270 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 3620 -300 0 1 {name=l150 lab=VSS}
T {0.15u/1u: clears READY in reset while OTA_OUT is at its rail, and is
far weaker than MDP once it leaves; about 1.5 fF on OTA_OUT} 3660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -450 0 0 {name=MKN l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -480 0 1 {name=l151 lab=READY}
C {lab_pin.sym} 3880 -450 0 0 {name=l152 lab=ready_b}
C {lab_pin.sym} 3920 -420 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3920 -450 0 1 {name=l154 lab=VSS}
T {0.15u/20u keepers: strong enough to hold READY against
leakage, weak enough for MDP and MCLR to overturn} 3960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -650 0 0 {name=MKP l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -680 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 3880 -650 0 0 {name=l156 lab=ready_b}
C {lab_pin.sym} 3920 -620 0 1 {name=l157 lab=READY}
C {lab_pin.sym} 3920 -650 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -650 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -680 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 4280 -650 0 0 {name=l160 lab=READY}
C {lab_pin.sym} 4320 -620 0 1 {name=l161 lab=ready_b}
C {lab_pin.sym} 4320 -650 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -450 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -480 0 1 {name=l163 lab=ready_b}
C {lab_pin.sym} 4280 -450 0 0 {name=l164 lab=READY}
C {lab_pin.sym} 4320 -420 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 4320 -450 0 1 {name=l166 lab=VSS}
T {full-swing inverter, so neither state draws current} 4240 -360 0 0 0.2 0.2 {}
