v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias from IINTA (80 nA sunk by stico_bias)} -760 -520 0 0 0.3 0.3 {}
T {PMOS-input folded cascode} 80 -520 0 0 0.3 0.3 {}
T {C_INT and reset switch} 1120 -520 0 0 0.3 0.3 {}
C {iopin.sym} -760 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -760 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -760 -630 0 0 {name=p3 lab=SUM}
C {ipin.sym} -760 -600 0 0 {name=p4 lab=VSUM}
C {iopin.sym} -640 -630 0 0 {name=p5 lab=VINT}
C {opin.sym} -640 -570 0 0 {name=p8 lab=INT_OUT}
C {ipin.sym} -760 -570 0 0 {name=p6 lab=RST_N}
C {iopin.sym} -640 -600 0 0 {name=p7 lab=IINTA}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -300 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -720 -300 0 0 {name=l2 lab=IINTA}
C {lab_pin.sym} -680 -270 0 1 {name=l3 lab=IINTA}
C {lab_pin.sym} -680 -300 0 1 {name=l4 lab=VDD}
T {1u/2u: unit diode, every PMOS current source copies it} -820 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -300 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -570 -300 0 0 {name=l6 lab=IINTA}
C {lab_pin.sym} -530 -270 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} -530 -300 0 1 {name=l8 lab=VDD}
T {1u/2u: unit copy, 80 nA into vbn} -600 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -150 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 -180 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -570 -150 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -530 -120 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -530 -150 0 1 {name=l12 lab=VSS}
T {1u/2u: unit NMOS diode for the sinks} -600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l14 lab=IINTA}
C {lab_pin.sym} -380 -270 0 1 {name=l15 lab=vcn}
C {lab_pin.sym} -380 -300 0 1 {name=l16 lab=VDD}
T {1u/2u: unit copy, 80 nA into vcn} -450 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=M5 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} -420 -150 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} -380 -120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -380 -150 0 1 {name=l20 lab=VSS}
T {0.25u/10u: weak diode, leaves the sinks about 0.13 V} -440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=M6 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -270 -300 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} -230 -270 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} -230 -300 0 1 {name=l24 lab=VDD}
T {0.3u/8u: weak diode, leaves the top mirror about 0.2 V} -290 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -150 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -180 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} -270 -150 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -230 -120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -230 -150 0 1 {name=l28 lab=VSS}
T {1u/2u: unit sink, 80 nA out of vcp} -290 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=M8 l=2u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 230 -400 0 0 {name=l30 lab=IINTA}
C {lab_pin.sym} 270 -370 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 270 -400 0 1 {name=l32 lab=VDD}
T {16 units: 1280 nA tail; the output sources or sinks at least 1.1 uA at VTH +- 0.3 V, against 1.5 x (Iref + 250 nA) = 6 units plus 375 nA} 300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l34 lab=VSUM}
C {lab_pin.sym} 120 -270 0 1 {name=l35 lab=foldl}
C {lab_pin.sym} 120 -300 0 1 {name=l36 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M10 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 380 -300 0 0 {name=l38 lab=SUM}
C {lab_pin.sym} 420 -270 0 1 {name=l39 lab=foldr}
C {lab_pin.sym} 420 -300 0 1 {name=l40 lab=tail}
T {8u/1u, bulk to tail: weak inversion at 0.40 V input,
gm about 19 uS at 640 nA, and no body effect at the slow corner} 140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=M11 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 630 -400 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 670 -370 0 1 {name=l43 lab=srcl}
C {lab_pin.sym} 670 -400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -400 0 0 {name=M12 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 830 -400 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 870 -370 0 1 {name=l47 lab=srcr}
C {lab_pin.sym} 870 -400 0 1 {name=l48 lab=VDD}
T {8u/2u: wide-swing mirror, gate on the cascode drain} 900 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -330 0 1 {name=l49 lab=srcl}
C {lab_pin.sym} 630 -300 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 670 -270 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} 670 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l53 lab=srcr}
C {lab_pin.sym} 830 -300 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 870 -270 0 1 {name=l55 lab=INT_OUT}
C {lab_pin.sym} 870 -300 0 1 {name=l56 lab=VDD}
T {8u/1u PMOS cascodes} 900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -150 0 0 {name=M15 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -180 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 630 -150 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 670 -120 0 1 {name=l59 lab=foldl}
C {lab_pin.sym} 670 -150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -150 0 0 {name=M16 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -180 0 1 {name=l61 lab=INT_OUT}
C {lab_pin.sym} 830 -150 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 870 -120 0 1 {name=l63 lab=foldr}
C {lab_pin.sym} 870 -150 0 1 {name=l64 lab=VSS}
T {16u/2u NMOS cascodes: L=2u because shorter ones limited the gain to 43 dB;
16u wide holds 40 dB at VTH - 0.3 V at ff, 85 C and 1.08 V, where 8u gave 39 dB} 900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=M17 l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l65 lab=foldl}
C {lab_pin.sym} 630 0 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 670 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 670 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=M18 l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l69 lab=foldr}
C {lab_pin.sym} 830 0 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 870 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 870 0 0 1 {name=l72 lab=VSS}
T {20 units: 1600 nA fold sinks, above the tail current so no branch starves} 900 20 0 0 0.2 0.2 {}
T {INT_OUT and VINT are separate pins. The level above joins them,
and integrator_stb opens the loop between them.} 960 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 50 0 0 {name=CL model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 20 0 1 {name=l95 lab=INT_OUT}
C {lab_pin.sym} 1000 80 0 1 {name=l96 lab=VSS}
T {0.5 pF load: holds the crossover near 3 MHz, well below the fold and mirror poles at 1.3 uA} 960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -150 0 0 {name=C1 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -180 0 1 {name=l75 lab=SUM}
C {lab_pin.sym} 1150 -120 0 1 {name=l76 lab=VINT}
C {sg13g2_pr/cap_cmim.sym} 1250 -150 0 0 {name=C2 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -180 0 1 {name=l77 lab=SUM}
C {lab_pin.sym} 1250 -120 0 1 {name=l78 lab=VINT}
C {sg13g2_pr/cap_cmim.sym} 1350 -150 0 0 {name=C3 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -180 0 1 {name=l79 lab=SUM}
C {lab_pin.sym} 1350 -120 0 1 {name=l80 lab=VINT}
C {sg13g2_pr/cap_cmim.sym} 1450 -150 0 0 {name=C4 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -180 0 1 {name=l81 lab=SUM}
C {lab_pin.sym} 1450 -120 0 1 {name=l82 lab=VINT}
T {C_INT: four 1.0 pF units (25.76u square at 1.5 fF/um2).
Top plates on SUM, bottom plates on VINT, which the OTA drives.} 1120 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 50 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 50 0 0 {name=l83 lab=RST_N}
C {lab_pin.sym} 1240 50 0 1 {name=l84 lab=rst}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1350 50 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1310 50 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 1390 50 0 1 {name=l86 lab=rst_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M19 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l87 lab=VINT}
C {lab_pin.sym} 1180 200 0 0 {name=l88 lab=rst}
C {lab_pin.sym} 1220 230 0 1 {name=l89 lab=SUM}
C {lab_pin.sym} 1220 200 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l91 lab=SUM}
C {lab_pin.sym} 1380 200 0 0 {name=l92 lab=rst_b}
C {lab_pin.sym} 1420 230 0 1 {name=l93 lab=VINT}
C {lab_pin.sym} 1420 200 0 1 {name=l94 lab=VDD}
T {0.5u/0.5u transmission gate, closed while RST_N is low.
Small and long to keep off-state leakage into SUM low.} 1160 260 0 0 0.2 0.2 {}
