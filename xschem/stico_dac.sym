v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D_B dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=RST_N dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=SUM dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VDUMP dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=IDACP dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=IDACN dir=inout}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 105 -150 0 0 0.2 0.2 {}
T {VDD} -95 -107 0 0 0.15 0.15 {}
T {VSS} -95 -87 0 0 0.15 0.15 {}
T {D} -95 -47 0 0 0.15 0.15 {}
T {D_B} -95 -27 0 0 0.15 0.15 {}
T {RST_N} -95 -7 0 0 0.15 0.15 {}
T {SUM} 95 -47 0 1 0.15 0.15 {}
T {VDUMP} 95 -7 0 1 0.15 0.15 {}
T {IDACP} -95 33 0 0 0.15 0.15 {}
T {IDACN} -95 53 0 0 0.15 0.15 {}
