v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 60 80 60 {}
L 4 -80 -120 -80 60 {}
L 4 80 -120 80 60 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VREF dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN_N dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=IB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ZI dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=Z dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=H dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=HOLD dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=HOLD_N dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=RAMP dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=RAMP_IN dir=in}
T {VDD} -75 -106 0 0 0.15 0.15 {}
T {VSS} -75 -86 0 0 0.15 0.15 {}
T {VREF} -75 -66 0 0 0.15 0.15 {}
T {EN} -75 -46 0 0 0.15 0.15 {}
T {EN_N} -75 -26 0 0 0.15 0.15 {}
T {IB} -75 -6 0 0 0.15 0.15 {}
T {ZI} -75 14 0 0 0.15 0.15 {}
T {Z} 75 -106 0 1 0.15 0.15 {}
T {H} 75 -86 0 1 0.15 0.15 {}
T {HOLD} 75 -66 0 1 0.15 0.15 {}
T {HOLD_N} 75 -46 0 1 0.15 0.15 {}
T {RAMP} 75 -26 0 1 0.15 0.15 {}
T {RAMP_IN} -75 34 0 0 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -30 -145 0 0 0.2 0.2 {}
