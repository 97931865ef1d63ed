v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stico core: integrator with C_INT, current DAC with its switches} -400 -520 0 0 0.4 0.4 {}
T {Drawn as one layout cell so that C_INT, the DAC units and the
integrator's input pair can be matched side by side.} -400 -470 0 0 0.2 0.2 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=SUM}
C {ipin.sym} -380 -290 0 0 {name=p4 lab=VSUM}
C {iopin.sym} -380 -260 0 0 {name=p5 lab=VINT}
C {opin.sym} -380 -230 0 0 {name=p6 lab=INT_OUT}
C {ipin.sym} -380 -200 0 0 {name=p7 lab=RST_N}
C {iopin.sym} -380 -170 0 0 {name=p8 lab=IINTA}
C {ipin.sym} -380 -140 0 0 {name=p9 lab=D}
C {ipin.sym} -380 -110 0 0 {name=p10 lab=D_B}
C {iopin.sym} -380 -80 0 0 {name=p11 lab=VDUMP}
C {iopin.sym} -380 -50 0 0 {name=p12 lab=IDACP}
C {iopin.sym} -380 -20 0 0 {name=p13 lab=IDACN}
C {stico_integrator.sym} 0 -250 0 0 {name=xint}
C {lab_pin.sym} -120 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -310 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 -270 0 0 {name=l3 lab=SUM}
C {lab_pin.sym} -120 -250 0 0 {name=l4 lab=VSUM}
C {lab_pin.sym} 120 -270 0 1 {name=l5 lab=VINT}
C {lab_pin.sym} 120 -230 0 1 {name=l6 lab=INT_OUT}
C {lab_pin.sym} -120 -210 0 0 {name=l7 lab=RST_N}
C {lab_pin.sym} -120 -190 0 0 {name=l8 lab=IINTA}
C {stico_dac.sym} 0 50 0 0 {name=xdac}
C {lab_pin.sym} -120 -50 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -120 -30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -120 10 0 0 {name=l11 lab=D}
C {lab_pin.sym} -120 30 0 0 {name=l12 lab=D_B}
C {lab_pin.sym} -120 50 0 0 {name=l13 lab=RST_N}
C {lab_pin.sym} 120 10 0 1 {name=l14 lab=SUM}
C {lab_pin.sym} 120 50 0 1 {name=l15 lab=VDUMP}
C {lab_pin.sym} -120 90 0 0 {name=l16 lab=IDACP}
C {lab_pin.sym} -120 110 0 0 {name=l17 lab=IDACN}
