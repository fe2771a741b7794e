v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=GP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=GN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VFN dir=in}
B 5 97.5 17.5 102.5 22.5 {name=VFP dir=in}
T {VDD} -75 -26 0 0 0.15 0.15 {}
T {VSS} -75 -6 0 0 0.15 0.15 {}
T {GP} -75 14 0 0 0.15 0.15 {}
T {GN} 75 -26 0 1 0.15 0.15 {}
T {VFN} 75 -6 0 1 0.15 0.15 {}
T {VFP} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -30 -65 0 0 0.2 0.2 {}
