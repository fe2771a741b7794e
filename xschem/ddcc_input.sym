v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 100 80 100 {}
L 4 -80 -80 -80 100 {}
L 4 80 -80 80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=Y1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=Y2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=XS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=Y3S dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=XC dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=GP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=GN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IBT dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VCN dir=in}
B 5 97.5 17.5 102.5 22.5 {name=IBF dir=in}
B 5 97.5 37.5 102.5 42.5 {name=VCP dir=in}
B 5 97.5 57.5 102.5 62.5 {name=VFN dir=in}
B 5 97.5 77.5 102.5 82.5 {name=VFP dir=in}
T {VDD} -75 -66 0 0 0.15 0.15 {}
T {VSS} -75 -46 0 0 0.15 0.15 {}
T {Y1} -75 -26 0 0 0.15 0.15 {}
T {Y2} -75 -6 0 0 0.15 0.15 {}
T {XS} -75 14 0 0 0.15 0.15 {}
T {Y3S} -75 34 0 0 0.15 0.15 {}
T {XC} -75 54 0 0 0.15 0.15 {}
T {GP} 75 -66 0 1 0.15 0.15 {}
T {GN} 75 -46 0 1 0.15 0.15 {}
T {IBT} 75 -26 0 1 0.15 0.15 {}
T {VCN} 75 -6 0 1 0.15 0.15 {}
T {IBF} 75 14 0 1 0.15 0.15 {}
T {VCP} 75 34 0 1 0.15 0.15 {}
T {VFN} 75 54 0 1 0.15 0.15 {}
T {VFP} 75 74 0 1 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -30 -105 0 0 0.2 0.2 {}
