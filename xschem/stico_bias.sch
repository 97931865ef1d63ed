v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stico bias} -600 -1000 0 0 0.6 0.6 {}
T {Beta multiplier: MN2 is eight MN1 in weak inversion, so rsil carries about 1.25 UT ln 8 (59 mV at 27 C).
The rsil rise of about 3100 ppm/K cancels that PTAT slope, which leaves the rsil sheet (+-14%) as the main spread.
Each output unit is 81 nA at tt. Every output and its master sits on rhigh (0.16 V NMOS, 0.2 V PMOS) under a self-cascode,
so the output noise is close to sqrt(4kT/R) of its resistor and each unit matches its master to about 0.1%.} -600 -940 0 0 0.3 0.3 {}

C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -720 0 0 {name=p3 lab=VSUM}
C {opin.sym} -600 -680 0 0 {name=p4 lab=VTH}
C {opin.sym} -600 -640 0 0 {name=p5 lab=VDUMP}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=IDACP}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=IDACN}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=ICONVP}
C {iopin.sym} -600 -440 0 0 {name=p10 lab=ICONVA}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=IINTA}

T {core} -60 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=20u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgc}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {24u/20u, plain: six units per branch, and pgc stays high enough for MN2C} 110 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP2 l=20u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l6 lab=pgc}
C {lab_pin.sym} 720 -270 0 1 {name=l7 lab=pgc}
C {lab_pin.sym} 720 -300 0 1 {name=l8 lab=VDD}
T {matches MP1} 810 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN1C l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=VSS}
T {24u/1u cascode: holds MN1 and MN2 at one drain voltage, because these pocket
devices shift their threshold with Vds and unequal drains moved Iref by 10% over the corners} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MN1 l=5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=x1}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=vgs}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=VSS}
T {24u/5u: weak inversion at 486 nA; with MN2 the pair offset sigma is 0.38 mV} 110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MN2C l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l17 lab=pgc}
C {lab_pin.sym} 680 -160 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 720 -160 0 1 {name=l20 lab=VSS}
T {matches MN1C} 810 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MN2 l=5u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l21 lab=x2}
C {lab_pin.sym} 680 -40 0 0 {name=l22 lab=vgs}
C {lab_pin.sym} 720 -10 0 1 {name=l23 lab=rs}
C {lab_pin.sym} 720 -40 0 1 {name=l24 lab=VSS}
T {192u/5u: K = 8} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 720 100 0 0 {name=RSIL w=0.5e-6 l=50e-6 model=rsil body=VSS spiceprefix=X b=177 m=1}
C {lab_pin.sym} 720 70 0 1 {name=l25 lab=rs}
C {lab_pin.sym} 720 130 0 1 {name=l26 lab=VSS}
T {rsil 178 x 50u (122 k): Iref on its own sheet, about 8900 um of 0.5u line} 810 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MF l=24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 1420 -270 0 1 {name=l29 lab=vgs}
C {lab_pin.sym} 1420 -300 0 1 {name=l30 lab=VSS}
T {0.3u/24u follower: vgs falls to 0.07 V at ff, 85 C, so MN1 takes its gate
from below its drain and the cascodes keep more than 4 UT on MN2} 1510 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MFS l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l31 lab=vgs}
C {lab_pin.sym} 1380 -160 0 0 {name=l32 lab=vgs}
C {lab_pin.sym} 1420 -130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1420 -160 0 1 {name=l34 lab=VSS}
T {4u/10u diode: about 40 nA for MF} 1510 -180 0 0 0.2 0.2 {}

T {start-up} 2040 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MSP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l36 lab=VTH}
C {lab_pin.sym} 2120 -270 0 1 {name=l37 lab=kick}
C {lab_pin.sym} 2120 -300 0 1 {name=l38 lab=VDD}
T {0.15u/10u from VTH: 10-100 nA pull-up, alive without the core} 2210 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -160 0 0 {name=MSN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 2080 -160 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 2120 -130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2120 -160 0 1 {name=l42 lab=VSS}
T {4u/1u on ng (0.30-0.47 V): holds kick near 0 V once the masters run} 2210 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -160 0 0 {name=MS l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -190 0 1 {name=l43 lab=pgc}
C {lab_pin.sym} 2780 -160 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 2820 -130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2820 -160 0 1 {name=l46 lab=VSS}
T {0.15u/4u: pulls pgc down, leaks below 0.5 nA when off} 2910 -180 0 0 0.2 0.2 {}

T {threshold VDD/2} 3440 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MPT1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 3480 -300 0 0 {name=l48 lab=VTH}
C {lab_pin.sym} 3520 -270 0 1 {name=l49 lab=VTH}
C {lab_pin.sym} 3520 -300 0 1 {name=l50 lab=VDD}
T {0.15u/10u diode: 10-120 nA at VDD/2 each} 3610 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -160 0 0 {name=MPT2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -190 0 1 {name=l51 lab=VTH}
C {lab_pin.sym} 3480 -160 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 3520 -130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 3520 -160 0 1 {name=l54 lab=VTH}
T {same diode in its own well, so the midpoint is VDD/2} 3610 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -160 0 0 {name=CT model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -190 0 1 {name=l55 lab=VTH}
C {lab_pin.sym} 4000 -130 0 1 {name=l56 lab=VSS}
T {0.5 pF: soaks up comparator kickback} 4100 -180 0 0 0.2 0.2 {}

T {NMOS master, four units} -60 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPM l=20u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=pgc}
C {lab_pin.sym} 20 430 0 1 {name=l59 lab=ng}
C {lab_pin.sym} 20 400 0 1 {name=l60 lab=VDD}
T {2/3 of MP1: four units from the core} 110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MNMC l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l61 lab=ng}
C {lab_pin.sym} -20 540 0 0 {name=l62 lab=ng}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=cnm}
C {lab_pin.sym} 20 540 0 1 {name=l64 lab=VSS}
T {80u/1u: 200x the W/L of MNM, self-cascode as every NMOS copy} 110 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNM l=40u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=cnm}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=snm}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=VSS}
T {4 x 4u/40u} 110 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 780 0 0 {name=RNM w=1.5e-6 l=255.0e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=snm}
C {lab_pin.sym} 20 810 0 1 {name=l70 lab=VSS}
T {a quarter of RNO1 at 1.5u width: more area than a unit, because rhigh mismatch goes as 1/sqrt(area)} 110 770 0 0 0.2 0.2 {}

T {PMOS master, eight units} 640 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=MNPC l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l71 lab=pg}
C {lab_pin.sym} 680 540 0 0 {name=l72 lab=ng}
C {lab_pin.sym} 720 570 0 1 {name=l73 lab=cnp}
C {lab_pin.sym} 720 540 0 1 {name=l74 lab=VSS}
T {eight unit cascodes} 810 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MNP l=40u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l75 lab=cnp}
C {lab_pin.sym} 680 640 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 720 670 0 1 {name=l77 lab=snp}
C {lab_pin.sym} 720 640 0 1 {name=l78 lab=VSS}
T {8 x 4u/40u: its noise reaches only the source outputs, which add in SUM,
so it runs at eight units} 810 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 780 0 0 {name=RNP w=1.5e-6 l=127.1e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 720 750 0 1 {name=l79 lab=snp}
C {lab_pin.sym} 720 810 0 1 {name=l80 lab=VSS}
T {an eighth of RNO1 at 1.5u width} 810 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 260 0 0 {name=RPG w=1.5e-6 l=159.1e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1420 230 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1420 290 0 1 {name=l82 lab=spg}
T {an eighth of RPO1 at 1.5u width} 1510 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPG l=40u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l83 lab=spg}
C {lab_pin.sym} 1380 400 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1420 430 0 1 {name=l85 lab=cpg}
C {lab_pin.sym} 1420 400 0 1 {name=l86 lab=VDD}
T {8 x 8u/40u} 1510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPGC l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l87 lab=cpg}
C {lab_pin.sym} 1380 500 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 1420 530 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 1420 500 0 1 {name=l90 lab=VDD}
T {40u/1u per unit: 200x the W/L of MPG} 1510 480 0 0 0.2 0.2 {}

T {source outputs} -60 880 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 20 960 0 0 {name=RPO1 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=14 m=1}
C {lab_pin.sym} 20 930 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l92 lab=spo1}
T {rhigh 15 x 50u (2.5 M): 0.2 V at the unit, its 4kT/R sets the output noise} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPO1 l=40u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=spo1}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 20 1130 0 1 {name=l95 lab=cpo1}
C {lab_pin.sym} 20 1100 0 1 {name=l96 lab=VDD}
T {8u/40u: 320 um2 for 1/f, moderate inversion so pg leaves room for MNP} 110 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPO1C l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=cpo1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=IDACN}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
T {self-cascode} 110 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 960 0 0 {name=RPO3 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=14 m=1}
C {lab_pin.sym} 1420 930 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1420 990 0 1 {name=l112 lab=spo3}
T {as RPO1} 1510 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPO3 l=40u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l113 lab=spo3}
C {lab_pin.sym} 1380 1100 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 1420 1130 0 1 {name=l115 lab=cpo3}
C {lab_pin.sym} 1420 1100 0 1 {name=l116 lab=VDD}
T {unit} 1510 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPO3C l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l117 lab=cpo3}
C {lab_pin.sym} 1380 1200 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 1420 1230 0 1 {name=l119 lab=ICONVA}
C {lab_pin.sym} 1420 1200 0 1 {name=l120 lab=VDD}
T {self-cascode} 1510 1180 0 0 0.2 0.2 {}

T {sink outputs} -60 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNO1C l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=IDACP}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=ng}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=cno1}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VSS}
T {self-cascode: IDACP is down to 0.46 V at the slow corner} 110 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNO1 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l125 lab=cno1}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=ng}
C {lab_pin.sym} 20 1630 0 1 {name=l127 lab=sno1}
C {lab_pin.sym} 20 1600 0 1 {name=l128 lab=VSS}
T {4u/40u: 160 um2 for 1/f} 110 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 1740 0 0 {name=RNO1 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 20 1710 0 1 {name=l129 lab=sno1}
C {lab_pin.sym} 20 1770 0 1 {name=l130 lab=VSS}
T {rhigh 12 x 50u (2.0 M): 0.16 V, as much as the sink headroom at 1.08 V allows} 110 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MNO2C l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l131 lab=ICONVP}
C {lab_pin.sym} 680 1500 0 0 {name=l132 lab=ng}
C {lab_pin.sym} 720 1530 0 1 {name=l133 lab=cno2}
C {lab_pin.sym} 720 1500 0 1 {name=l134 lab=VSS}
T {self-cascode} 810 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MNO2 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l135 lab=cno2}
C {lab_pin.sym} 680 1600 0 0 {name=l136 lab=ng}
C {lab_pin.sym} 720 1630 0 1 {name=l137 lab=sno2}
C {lab_pin.sym} 720 1600 0 1 {name=l138 lab=VSS}
T {unit} 810 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 1740 0 0 {name=RNO2 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 720 1710 0 1 {name=l139 lab=sno2}
C {lab_pin.sym} 720 1770 0 1 {name=l140 lab=VSS}
T {as RNO1} 810 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNO3C l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l141 lab=IINTA}
C {lab_pin.sym} 1380 1500 0 0 {name=l142 lab=ng}
C {lab_pin.sym} 1420 1530 0 1 {name=l143 lab=cno3}
C {lab_pin.sym} 1420 1500 0 1 {name=l144 lab=VSS}
T {self-cascode} 1510 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNO3 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l145 lab=cno3}
C {lab_pin.sym} 1380 1600 0 0 {name=l146 lab=ng}
C {lab_pin.sym} 1420 1630 0 1 {name=l147 lab=sno3}
C {lab_pin.sym} 1420 1600 0 1 {name=l148 lab=VSS}
T {unit} 1510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 1740 0 0 {name=RNO3 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 1420 1710 0 1 {name=l149 lab=sno3}
C {lab_pin.sym} 1420 1770 0 1 {name=l150 lab=VSS}
T {as RNO1} 1510 1730 0 0 0.2 0.2 {}

T {PMOS mirror for the reference and the followers} 2040 300 0 0 0.4 0.4 {}
T {Plain devices: VSUM needs no precise current, and vin leaves no room for a degenerated source at 1.08 V.} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNX l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l151 lab=pg2}
C {lab_pin.sym} 2080 640 0 0 {name=l152 lab=ng}
C {lab_pin.sym} 2120 670 0 1 {name=l153 lab=snx}
C {lab_pin.sym} 2120 640 0 1 {name=l154 lab=VSS}
T {unit} 2210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2120 780 0 0 {name=RNX w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2120 750 0 1 {name=l155 lab=snx}
C {lab_pin.sym} 2120 810 0 1 {name=l156 lab=VSS}
T {as RNO1} 2210 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 460 0 0 {name=MPX l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2080 460 0 0 {name=l158 lab=pg2}
C {lab_pin.sym} 2120 490 0 1 {name=l159 lab=pg2}
C {lab_pin.sym} 2120 460 0 1 {name=l160 lab=VDD}
T {1u/8u diode} 2210 440 0 0 0.2 0.2 {}

T {VSUM reference} 2740 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPS l=8u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2780 400 0 0 {name=l162 lab=pg2}
C {lab_pin.sym} 2820 430 0 1 {name=l163 lab=vin}
C {lab_pin.sym} 2820 400 0 1 {name=l164 lab=VDD}
T {two units} 2910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 540 0 0 {name=MNA l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l165 lab=vin}
C {lab_pin.sym} 2780 540 0 0 {name=l166 lab=vin}
C {lab_pin.sym} 2820 570 0 1 {name=l167 lab=vsr}
C {lab_pin.sym} 2820 540 0 1 {name=l168 lab=VSS}
T {two fingers of MNF: level shift at the same density} 2910 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 680 0 0 {name=RS w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=91 m=1}
C {lab_pin.sym} 2820 650 0 1 {name=l169 lab=vsr}
C {lab_pin.sym} 2820 710 0 1 {name=l170 lab=VSS}
T {rppd 92 x 50u (2.4 M): Iref falls with the rsil sheet while rppd rises, so vsr holds 0.37-0.45 V} 2910 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2820 840 0 0 {name=CS model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l171 lab=vsr}
C {lab_pin.sym} 2820 870 0 1 {name=l172 lab=VSS}
T {0.5 pF: filters the rppd noise} 2910 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 540 0 0 {name=CVIN model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 510 0 1 {name=l173 lab=vin}
C {lab_pin.sym} 2500 570 0 1 {name=l174 lab=VSS}
T {0.3 pF: damps the kick from VDUMP through MNF} 2300 600 0 0 0.2 0.2 {}

T {VDUMP follower, takes the dumped DAC half} 3440 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=MPF l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 3480 400 0 0 {name=l176 lab=pg2}
C {lab_pin.sym} 3520 430 0 1 {name=l177 lab=fa}
C {lab_pin.sym} 3520 400 0 1 {name=l178 lab=VDD}
T {unit: fixes the current in MNF} 3610 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 540 0 0 {name=MNF l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 510 0 1 {name=l179 lab=fa}
C {lab_pin.sym} 3480 540 0 0 {name=l180 lab=vin}
C {lab_pin.sym} 3520 570 0 1 {name=l181 lab=VDUMP}
C {lab_pin.sym} 3520 540 0 1 {name=l182 lab=VSS}
T {1u/8u: long, so Vds against MNA costs under 10 mV} 3610 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MPD l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 4180 400 0 0 {name=l184 lab=fa}
C {lab_pin.sym} 4220 430 0 1 {name=l185 lab=VDUMP}
C {lab_pin.sym} 4220 400 0 1 {name=l186 lab=VDD}
T {8u/0.5u shunt: 80-720 nA with Vsg low enough for MNF} 4310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 640 0 0 {name=MNB l=40u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l187 lab=VDUMP}
C {lab_pin.sym} 4180 640 0 0 {name=l188 lab=ng}
C {lab_pin.sym} 4220 670 0 1 {name=l189 lab=snb}
C {lab_pin.sym} 4220 640 0 1 {name=l190 lab=VSS}
T {6 units: 490 nA covers MNF plus the 320 nA the DAC dumps in} 4310 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4220 780 0 0 {name=RNB w=0.5e-6 l=50.3e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 4220 750 0 1 {name=l191 lab=snb}
C {lab_pin.sym} 4220 810 0 1 {name=l192 lab=VSS}
T {a sixth of RNO1} 4310 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 500 0 0 {name=CM model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 470 0 1 {name=l193 lab=fa}
C {lab_pin.sym} 4600 530 0 1 {name=l194 lab=VDUMP}
T {0.3 pF Miller across MPD: a 640 nA load step moves VDUMP by about 60 mV, not to the rail} 4700 490 0 0 0.2 0.2 {}

T {VSUM follower, a replica of the VDUMP follower at 1/5 the shunt current} 3440 1000 0 0 0.4 0.4 {}
T {Both followers take their gate from vin, so VDUMP-VSUM holds only the load and mismatch terms.} 3440 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MPF2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 3480 1200 0 0 {name=l196 lab=pg2}
C {lab_pin.sym} 3520 1230 0 1 {name=l197 lab=fa2}
C {lab_pin.sym} 3520 1200 0 1 {name=l198 lab=VDD}
T {as MPF} 3610 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1340 0 0 {name=MNF2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1310 0 1 {name=l199 lab=fa2}
C {lab_pin.sym} 3480 1340 0 0 {name=l200 lab=vin}
C {lab_pin.sym} 3520 1370 0 1 {name=l201 lab=VSUM}
C {lab_pin.sym} 3520 1340 0 1 {name=l202 lab=VSS}
T {as MNF, with the same Vds} 3610 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=MPD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 4180 1200 0 0 {name=l204 lab=fa2}
C {lab_pin.sym} 4220 1230 0 1 {name=l205 lab=VSUM}
C {lab_pin.sym} 4220 1200 0 1 {name=l206 lab=VDD}
T {2u/0.5u at 80 nA: the current density of MPD, so fa2 sits at fa} 4310 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1440 0 0 {name=MNB2 l=40u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1410 0 1 {name=l207 lab=VSUM}
C {lab_pin.sym} 4180 1440 0 0 {name=l208 lab=ng}
C {lab_pin.sym} 4220 1470 0 1 {name=l209 lab=snb2}
C {lab_pin.sym} 4220 1440 0 1 {name=l210 lab=VSS}
T {2 units: MNF2 plus 80 nA in MPD2} 4310 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4220 1580 0 0 {name=RNB2 w=0.5e-6 l=50.06e-6 model=rhigh body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 4220 1550 0 1 {name=l211 lab=snb2}
C {lab_pin.sym} 4220 1610 0 1 {name=l212 lab=VSS}
T {half of RNO1} 4310 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 1300 0 0 {name=CM2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 1270 0 1 {name=l213 lab=fa2}
C {lab_pin.sym} 4600 1330 0 1 {name=l214 lab=VSUM}
T {0.1 pF Miller, keeps this follower as damped as the loaded one} 4700 1290 0 0 0.2 0.2 {}
