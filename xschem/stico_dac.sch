v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stico current DAC} -600 -1100 0 0 0.6 0.6 {}
T {D=1 sinks Iref from SUM and dumps the source. D=0 sources Iref into SUM and dumps the sink. RST_N low dumps both.
Each half is a 1:4 mirror of five identical units, each a self-cascoded device over its own rhigh.
The steering overlaps (make before break), so the cascode node never floats.} -600 -1040 0 0 0.3 0.3 {}
T {The reference unit's rhigh sets most of the noise: its thermal current is multiplied by the mirror ratio.
Each rhigh therefore takes as much drop as SUM's compliance allows at the slow corner (0.30 to 0.60 V).} -600 -960 0 0 0.3 0.3 {}

C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=D}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=D_B}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=RST_N}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=SUM}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=VDUMP}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=IDACP}
C {iopin.sym} -600 -580 0 0 {name=p9 lab=IDACN}

T {PMOS reference unit} -60 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 20 -460 0 0 {name=RPR w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=27 m=1}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=spr}
T {rhigh 28 x 26u (2.2 M, 0.18 V at 82 nA): about 10 pA of thermal noise at the input;
the PMOS side can take this drop because SUM reaches only 0.60 V} 110 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPR l=18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=spr}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=IDACP}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=mpr}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=VDD}
T {6u/18u: 108 um2 for 1/f and matching. The five units and their cascodes load IDACP with about 4 pF,
which the diode must charge through its rhigh: 8u/24u with 32u/2u cascodes took 20 us after power-up
and left 6 fC per transition in dac_step. W/L 1/3 keeps IDACP near 0.3 V at the slow corner.} 110 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPRC l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=mpr}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=IDACP}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=IDACP}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=VDD}
T {16u/1u self-cascode: 48x the W/L of MPR; a wider one puts more of its own noise on the gate} 110 -220 0 0 0.2 0.2 {}

T {PMOS source, four units as the reference} 640 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 720 -460 0 0 {name=RPO1 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=27 m=1}
C {lab_pin.sym} 720 -490 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 720 -430 0 1 {name=l12 lab=spo1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPO1 l=18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l13 lab=spo1}
C {lab_pin.sym} 680 -300 0 0 {name=l14 lab=IDACP}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=mpo1}
C {lab_pin.sym} 720 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPOC1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=mpo1}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=IDACP}
C {lab_pin.sym} 720 -170 0 1 {name=l19 lab=cp}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=VDD}
T {unit} 810 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 -460 0 0 {name=RPO2 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=27 m=1}
C {lab_pin.sym} 1120 -490 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1120 -430 0 1 {name=l22 lab=spo2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPO2 l=18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l23 lab=spo2}
C {lab_pin.sym} 1080 -300 0 0 {name=l24 lab=IDACP}
C {lab_pin.sym} 1120 -270 0 1 {name=l25 lab=mpo2}
C {lab_pin.sym} 1120 -300 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPOC2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l27 lab=mpo2}
C {lab_pin.sym} 1080 -200 0 0 {name=l28 lab=IDACP}
C {lab_pin.sym} 1120 -170 0 1 {name=l29 lab=cp}
C {lab_pin.sym} 1120 -200 0 1 {name=l30 lab=VDD}
T {unit} 1210 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 -460 0 0 {name=RPO3 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=27 m=1}
C {lab_pin.sym} 1520 -490 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1520 -430 0 1 {name=l32 lab=spo3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPO3 l=18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l33 lab=spo3}
C {lab_pin.sym} 1480 -300 0 0 {name=l34 lab=IDACP}
C {lab_pin.sym} 1520 -270 0 1 {name=l35 lab=mpo3}
C {lab_pin.sym} 1520 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPOC3 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l37 lab=mpo3}
C {lab_pin.sym} 1480 -200 0 0 {name=l38 lab=IDACP}
C {lab_pin.sym} 1520 -170 0 1 {name=l39 lab=cp}
C {lab_pin.sym} 1520 -200 0 1 {name=l40 lab=VDD}
T {unit} 1610 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 -460 0 0 {name=RPO4 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=27 m=1}
C {lab_pin.sym} 1920 -490 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1920 -430 0 1 {name=l42 lab=spo4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MPO4 l=18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l43 lab=spo4}
C {lab_pin.sym} 1880 -300 0 0 {name=l44 lab=IDACP}
C {lab_pin.sym} 1920 -270 0 1 {name=l45 lab=mpo4}
C {lab_pin.sym} 1920 -300 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPOC4 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l47 lab=mpo4}
C {lab_pin.sym} 1880 -200 0 0 {name=l48 lab=IDACP}
C {lab_pin.sym} 1920 -170 0 1 {name=l49 lab=cp}
C {lab_pin.sym} 1920 -200 0 1 {name=l50 lab=VDD}
T {unit} 2010 -320 0 0 0.2 0.2 {}

T {source steering} 2540 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=SPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l51 lab=cp}
C {lab_pin.sym} 2580 -100 0 0 {name=l52 lab=to_sum_p}
C {lab_pin.sym} 2620 -70 0 1 {name=l53 lab=SUM}
C {lab_pin.sym} 2620 -100 0 1 {name=l54 lab=VDD}
T {0.6u/0.13u: Vsg of 0.4 V must pass 400 nA at ss, cold} 2710 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=SPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l55 lab=cp}
C {lab_pin.sym} 2980 -100 0 0 {name=l56 lab=to_dump_p}
C {lab_pin.sym} 3020 -70 0 1 {name=l57 lab=VDUMP}
C {lab_pin.sym} 3020 -100 0 1 {name=l58 lab=VDD}
T {matches SPS} 3110 -120 0 0 0.2 0.2 {}

T {sink steering} 2540 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=SNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l59 lab=SUM}
C {lab_pin.sym} 2580 200 0 0 {name=l60 lab=to_sum_n}
C {lab_pin.sym} 2620 230 0 1 {name=l61 lab=cn}
C {lab_pin.sym} 2620 200 0 1 {name=l62 lab=VSS}
T {0.3u/0.13u: small charge, Vgs of 0.8 V is plenty} 2710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=SND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l63 lab=VDUMP}
C {lab_pin.sym} 2980 200 0 0 {name=l64 lab=to_dump_n}
C {lab_pin.sym} 3020 230 0 1 {name=l65 lab=cn}
C {lab_pin.sym} 3020 200 0 1 {name=l66 lab=VSS}
T {matches SNS} 3110 180 0 0 0.2 0.2 {}


T {NMOS reference unit} -60 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNRC l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l201 lab=IDACN}
C {lab_pin.sym} -20 400 0 0 {name=l202 lab=IDACN}
C {lab_pin.sym} 20 430 0 1 {name=l203 lab=mnr}
C {lab_pin.sym} 20 400 0 1 {name=l204 lab=VSS}
T {16u/4u self-cascode: 32x the W/L of MNR, so the unit works from 0.3 V at SUM. Wider or shorter ones
let SUM's steps reach the gate line through the middle node (4% at 32u/2u, 1.7% here).} 110 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNR l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l205 lab=mnr}
C {lab_pin.sym} -20 500 0 0 {name=l206 lab=IDACN}
C {lab_pin.sym} 20 530 0 1 {name=l207 lab=snr}
C {lab_pin.sym} 20 500 0 1 {name=l208 lab=VSS}
T {4u/32u: 128 um2 for 1/f and matching. W/L 1/8 holds the diode's Vgs above 0.15 V at the fast corner;
a wider one left the self-cascode in triode there and the copy 4% high.} 110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 660 0 0 {name=RNR w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 20 630 0 1 {name=l209 lab=snr}
C {lab_pin.sym} 20 690 0 1 {name=l210 lab=VSS}
T {rhigh 20 x 26u (1.6 M, 0.13 V at 82 nA): the most SUM at 0.30 V leaves at the slow corner;
about 11 pA of thermal noise at the input} 110 650 0 0 0.2 0.2 {}

T {NMOS sink, four units as the reference} 640 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNOC1 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l211 lab=cn}
C {lab_pin.sym} 680 400 0 0 {name=l212 lab=IDACN}
C {lab_pin.sym} 720 430 0 1 {name=l213 lab=mno1}
C {lab_pin.sym} 720 400 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MNO1 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l215 lab=mno1}
C {lab_pin.sym} 680 500 0 0 {name=l216 lab=IDACN}
C {lab_pin.sym} 720 530 0 1 {name=l217 lab=sno1}
C {lab_pin.sym} 720 500 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/rhigh.sym} 720 660 0 0 {name=RNO1 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 720 630 0 1 {name=l219 lab=sno1}
C {lab_pin.sym} 720 690 0 1 {name=l220 lab=VSS}
T {unit} 810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNOC2 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l221 lab=cn}
C {lab_pin.sym} 1080 400 0 0 {name=l222 lab=IDACN}
C {lab_pin.sym} 1120 430 0 1 {name=l223 lab=mno2}
C {lab_pin.sym} 1120 400 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MNO2 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l225 lab=mno2}
C {lab_pin.sym} 1080 500 0 0 {name=l226 lab=IDACN}
C {lab_pin.sym} 1120 530 0 1 {name=l227 lab=sno2}
C {lab_pin.sym} 1120 500 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1120 660 0 0 {name=RNO2 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1120 630 0 1 {name=l229 lab=sno2}
C {lab_pin.sym} 1120 690 0 1 {name=l230 lab=VSS}
T {unit} 1210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNOC3 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l231 lab=cn}
C {lab_pin.sym} 1480 400 0 0 {name=l232 lab=IDACN}
C {lab_pin.sym} 1520 430 0 1 {name=l233 lab=mno3}
C {lab_pin.sym} 1520 400 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNO3 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l235 lab=mno3}
C {lab_pin.sym} 1480 500 0 0 {name=l236 lab=IDACN}
C {lab_pin.sym} 1520 530 0 1 {name=l237 lab=sno3}
C {lab_pin.sym} 1520 500 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1520 660 0 0 {name=RNO3 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1520 630 0 1 {name=l239 lab=sno3}
C {lab_pin.sym} 1520 690 0 1 {name=l240 lab=VSS}
T {unit} 1610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MNOC4 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l241 lab=cn}
C {lab_pin.sym} 1880 400 0 0 {name=l242 lab=IDACN}
C {lab_pin.sym} 1920 430 0 1 {name=l243 lab=mno4}
C {lab_pin.sym} 1920 400 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=MNO4 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l245 lab=mno4}
C {lab_pin.sym} 1880 500 0 0 {name=l246 lab=IDACN}
C {lab_pin.sym} 1920 530 0 1 {name=l247 lab=sno4}
C {lab_pin.sym} 1920 500 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1920 660 0 0 {name=RNO4 w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1920 630 0 1 {name=l249 lab=sno4}
C {lab_pin.sym} 1920 690 0 1 {name=l250 lab=VSS}
T {unit} 2010 480 0 0 0.2 0.2 {}

T {source drive, both switches low while it changes} 3540 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3700 -300 0 0 {name=xsrc_en VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3640 -320 0 0 {name=l117 lab=D_B}
C {lab_pin.sym} 3640 -280 0 0 {name=l118 lab=RST_N}
C {lab_pin.sym} 3760 -300 0 1 {name=l119 lab=src_off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3700 -150 0 0 {name=xsrc_inv VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3660 -150 0 0 {name=l120 lab=src_off}
C {lab_pin.sym} 3740 -150 0 1 {name=l121 lab=src_on}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4200 -300 0 0 {name=xsrc_sum VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4140 -320 0 0 {name=l122 lab=src_on}
C {lab_pin.sym} 4140 -280 0 0 {name=l123 lab=to_dump_p}
C {lab_pin.sym} 4260 -300 0 1 {name=l124 lab=to_sum_p}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4200 -150 0 0 {name=xsrc_dump VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4140 -170 0 0 {name=l125 lab=src_off}
C {lab_pin.sym} 4140 -130 0 0 {name=l126 lab=to_sum_p}
C {lab_pin.sym} 4260 -150 0 1 {name=l127 lab=to_dump_p}
T {cross-coupled NOR: a gate rises only after the other has fallen} 4340 -240 0 0 0.2 0.2 {}

T {sink drive, both switches high while it changes} 3540 100 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3700 300 0 0 {name=xsnk_en VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3640 280 0 0 {name=l128 lab=D}
C {lab_pin.sym} 3640 320 0 0 {name=l129 lab=RST_N}
C {lab_pin.sym} 3760 300 0 1 {name=l130 lab=snk_off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3700 450 0 0 {name=xsnk_inv VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3660 450 0 0 {name=l131 lab=snk_off}
C {lab_pin.sym} 3740 450 0 1 {name=l132 lab=snk_on}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4200 300 0 0 {name=xsnk_sum VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4140 280 0 0 {name=l133 lab=snk_off}
C {lab_pin.sym} 4140 320 0 0 {name=l134 lab=to_dump_n}
C {lab_pin.sym} 4260 300 0 1 {name=l135 lab=to_sum_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4200 450 0 0 {name=xsnk_dump VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4140 430 0 0 {name=l136 lab=snk_on}
C {lab_pin.sym} 4140 470 0 0 {name=l137 lab=to_sum_n}
C {lab_pin.sym} 4260 450 0 1 {name=l138 lab=to_dump_n}
T {cross-coupled NAND: a gate falls only after the other has risen} 4340 360 0 0 0.2 0.2 {}

T {estimated wire loads} 2540 600 0 0 0.4 0.4 {}
