v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 260 -100 260 -100 -20 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in pinnumber=3}
T {EN} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN_N dir=in pinnumber=4}
T {EN_N} -95 54 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ISRC0 dir=inout pinnumber=5}
T {ISRC0} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=ISRC1 dir=inout pinnumber=6}
T {ISRC1} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=ISRC2 dir=inout pinnumber=7}
T {ISRC2} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=ISRC3 dir=inout pinnumber=8}
T {ISRC3} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ISRC4 dir=inout pinnumber=9}
T {ISRC4} 95 74 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=ISRC5 dir=inout pinnumber=10}
T {ISRC5} 95 94 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=ISNK0 dir=inout pinnumber=11}
T {ISNK0} 95 114 0 1 0.2 0.2 {}
L 7 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=ISNK1 dir=inout pinnumber=12}
T {ISNK1} 95 134 0 1 0.2 0.2 {}
L 7 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=ISNK2 dir=inout pinnumber=13}
T {ISNK2} 95 154 0 1 0.2 0.2 {}
L 7 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=ISNK3 dir=inout pinnumber=14}
T {ISNK3} 95 174 0 1 0.2 0.2 {}
L 7 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=ISNK4 dir=inout pinnumber=15}
T {ISNK4} 95 194 0 1 0.2 0.2 {}
L 7 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=ISNK5 dir=inout pinnumber=16}
T {ISNK5} 95 214 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 -70 0 0 0.25 0.25 {}
