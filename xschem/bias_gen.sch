v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with six 5 uA sources and six 5 uA sinks, parked in power-down} -300 -1760 0 0 0.8 0.8 {}
T {Bias core} 0 -1560 0 0 0.6 0.6 {}
T {Start-up} 1760 -1560 0 0 0.6 0.6 {}
T {Power-down parking} 3080 -1560 0 0 0.6 0.6 {}
T {Sink reference} 0 -260 0 0 0.6 0.6 {}
T {Outputs} 880 -260 0 0 0.6 0.6 {}
T {std-Vt header that is the off std-Vt
device on every PMOS leg in power-down,
about 10 mV drop at 48 to 66 uA} 120 -1255 0 0 0.2 0.2 {}
T {lvt mirror to the diode branch, L = 4
keeps the 1:1 ratio against the Vds
difference} 560 -1255 0 0 0.2 0.2 {}
T {lvt diode and master of every PMOS copy,
three 5/4 fingers give Vsg 0.85 V at
ss_cold} 1000 -1255 0 0 0.2 0.2 {}
T {core unit, W/L 10 holds it near weak
inversion where I = nVt*ln(K)/R spreads
least over corners} 120 -855 0 0 0.2 0.2 {}
T {K = 4: four times the MN1 fingers} 560 -855 0 0 0.2 0.2 {}
T {L tuned to centre the outputs in the
corner spread: 4.75 uA at tt, 7.9 kOhm
simulated (8.7 ss_cold, 7.0 ff_hot)} 560 -505 0 0 0.2 0.2 {}
T {weak std-Vt pull-up, the only start-up
current once the core is up. Two L = 10
devices in series, because a single L = 20
one falls in a model bin whose Pclm is
negative at ss, which ngspice refuses when
it checks its models} 1880 -1255 0 0 0.2 0.2 {}
T {quarter of MN1: sinks 1.3 to 2.4 uA once
the core is up, 3 to 4 times the pull-up,
so kick falls below 50 mV} 1880 -855 0 0 0.2 0.2 {}
T {pulls pgate down while kick is high, W/L
0.2 keeps the output overshoot under 2.7x} 2320 -855 0 0 0.2 0.2 {}
T {parks pgate at VDD, std-Vt minimum device
driven rail to rail} 3200 -1255 0 0 0.2 0.2 {}
T {parks ngate at VSS, std-Vt minimum device} 3200 -855 0 0 0.2 0.2 {}
T {parks sink_gate at VSS, std-Vt minimum
device} 3640 -855 0 0 0.2 0.2 {}
T {holds kick low, so the start-up is off in
power-down} 4080 -855 0 0 0.2 0.2 {}
T {same copy as an ISRC output that feeds the
sink diode} 120 45 0 0 0.2 0.2 {}
T {sink diode and master of the ISNK copies,
W 1.7% over theirs centres the ISNK spread} 120 445 0 0 0.2 0.2 {}
T {ISRC0 copy with 2 of the 3 core fingers, L
= 4 for output resistance and W/L 2.5 for
Vsd(sat) under 0.3 V} 1000 45 0 0 0.2 0.2 {}
T {ISRC1 copy with 2 of the 3 core fingers, L
= 4 for output resistance and W/L 2.5 for
Vsd(sat) under 0.3 V} 1440 45 0 0 0.2 0.2 {}
T {ISRC2 copy with 2 of the 3 core fingers, L
= 4 for output resistance and W/L 2.5 for
Vsd(sat) under 0.3 V} 1880 45 0 0 0.2 0.2 {}
T {ISRC3 copy with 2 of the 3 core fingers, L
= 4 for output resistance and W/L 2.5 for
Vsd(sat) under 0.3 V} 2320 45 0 0 0.2 0.2 {}
T {ISRC4 copy with 2 of the 3 core fingers, L
= 4 for output resistance and W/L 2.5 for
Vsd(sat) under 0.3 V} 2760 45 0 0 0.2 0.2 {}
T {ISRC5 copy with 2 of the 3 core fingers, L
= 4 for output resistance and W/L 2.5 for
Vsd(sat) under 0.3 V} 3200 45 0 0 0.2 0.2 {}
T {ISNK0 copy of MNR, L = 4 for output
resistance and small W for a fast
sink_gate, std-Vt so it is the off device
in power-down} 1000 445 0 0 0.2 0.2 {}
T {ISNK1 copy of MNR, L = 4 for output
resistance and small W for a fast
sink_gate, std-Vt so it is the off device
in power-down} 1440 445 0 0 0.2 0.2 {}
T {ISNK2 copy of MNR, L = 4 for output
resistance and small W for a fast
sink_gate, std-Vt so it is the off device
in power-down} 1880 445 0 0 0.2 0.2 {}
T {ISNK3 copy of MNR, L = 4 for output
resistance and small W for a fast
sink_gate, std-Vt so it is the off device
in power-down} 2320 445 0 0 0.2 0.2 {}
T {ISNK4 copy of MNR, L = 4 for output
resistance and small W for a fast
sink_gate, std-Vt so it is the off device
in power-down} 2760 445 0 0 0.2 0.2 {}
T {ISNK5 copy of MNR, L = 4 for output
resistance and small W for a fast
sink_gate, std-Vt so it is the off device
in power-down} 3200 445 0 0 0.2 0.2 {}
N 100 -1270 100 -1240 {lab=vdd_sw}
N 60 -1300 20 -1300 {lab=EN_N}
N 100 -1330 100 -1360 {lab=VDD}
N 100 -1300 140 -1300 {lab=VDD}
N 540 -1270 540 -1240 {lab=ngate}
N 500 -1300 460 -1300 {lab=pgate}
N 540 -1330 540 -1360 {lab=vdd_sw}
N 540 -1300 580 -1300 {lab=VDD}
N 980 -1270 980 -1240 {lab=pgate}
N 940 -1300 900 -1300 {lab=pgate}
N 980 -1330 980 -1360 {lab=vdd_sw}
N 980 -1300 1020 -1300 {lab=VDD}
N 100 -930 100 -960 {lab=ngate}
N 60 -900 20 -900 {lab=ngate}
N 100 -870 100 -840 {lab=VSS}
N 100 -900 140 -900 {lab=VSS}
N 540 -930 540 -960 {lab=pgate}
N 500 -900 460 -900 {lab=ngate}
N 540 -870 540 -840 {lab=rtop}
N 540 -900 580 -900 {lab=VSS}
N 520 -580 520 -610 {lab=rtop}
N 520 -520 520 -490 {lab=VSS}
N 500 -550 460 -550 {lab=VSS}
N 1860 -1270 1860 -1240 {lab=kick}
N 1820 -1300 1780 -1300 {lab=EN_N}
N 1860 -1330 1860 -1360 {lab=pu_mid}
N 1860 -1300 1900 -1300 {lab=VDD}
N 1860 -930 1860 -960 {lab=kick}
N 1820 -900 1780 -900 {lab=ngate}
N 1860 -870 1860 -840 {lab=VSS}
N 1860 -900 1900 -900 {lab=VSS}
N 2300 -930 2300 -960 {lab=pgate}
N 2260 -900 2220 -900 {lab=kick}
N 2300 -870 2300 -840 {lab=VSS}
N 2300 -900 2340 -900 {lab=VSS}
N 3180 -1270 3180 -1240 {lab=pgate}
N 3140 -1300 3100 -1300 {lab=EN}
N 3180 -1330 3180 -1360 {lab=VDD}
N 3180 -1300 3220 -1300 {lab=VDD}
N 3180 -930 3180 -960 {lab=ngate}
N 3140 -900 3100 -900 {lab=EN_N}
N 3180 -870 3180 -840 {lab=VSS}
N 3180 -900 3220 -900 {lab=VSS}
N 3620 -930 3620 -960 {lab=sink_gate}
N 3580 -900 3540 -900 {lab=EN_N}
N 3620 -870 3620 -840 {lab=VSS}
N 3620 -900 3660 -900 {lab=VSS}
N 4060 -930 4060 -960 {lab=kick}
N 4020 -900 3980 -900 {lab=EN_N}
N 4060 -870 4060 -840 {lab=VSS}
N 4060 -900 4100 -900 {lab=VSS}
N 100 30 100 60 {lab=sink_gate}
N 60 0 20 0 {lab=pgate}
N 100 -30 100 -60 {lab=vdd_sw}
N 100 0 140 0 {lab=VDD}
N 100 370 100 340 {lab=sink_gate}
N 60 400 20 400 {lab=sink_gate}
N 100 430 100 460 {lab=VSS}
N 100 400 140 400 {lab=VSS}
N 980 30 980 60 {lab=ISRC0}
N 940 0 900 0 {lab=pgate}
N 980 -30 980 -60 {lab=vdd_sw}
N 980 0 1020 0 {lab=VDD}
N 1420 30 1420 60 {lab=ISRC1}
N 1380 0 1340 0 {lab=pgate}
N 1420 -30 1420 -60 {lab=vdd_sw}
N 1420 0 1460 0 {lab=VDD}
N 1860 30 1860 60 {lab=ISRC2}
N 1820 0 1780 0 {lab=pgate}
N 1860 -30 1860 -60 {lab=vdd_sw}
N 1860 0 1900 0 {lab=VDD}
N 2300 30 2300 60 {lab=ISRC3}
N 2260 0 2220 0 {lab=pgate}
N 2300 -30 2300 -60 {lab=vdd_sw}
N 2300 0 2340 0 {lab=VDD}
N 2740 30 2740 60 {lab=ISRC4}
N 2700 0 2660 0 {lab=pgate}
N 2740 -30 2740 -60 {lab=vdd_sw}
N 2740 0 2780 0 {lab=VDD}
N 3180 30 3180 60 {lab=ISRC5}
N 3140 0 3100 0 {lab=pgate}
N 3180 -30 3180 -60 {lab=vdd_sw}
N 3180 0 3220 0 {lab=VDD}
N 980 370 980 340 {lab=ISNK0}
N 940 400 900 400 {lab=sink_gate}
N 980 430 980 460 {lab=VSS}
N 980 400 1020 400 {lab=VSS}
N 1420 370 1420 340 {lab=ISNK1}
N 1380 400 1340 400 {lab=sink_gate}
N 1420 430 1420 460 {lab=VSS}
N 1420 400 1460 400 {lab=VSS}
N 1860 370 1860 340 {lab=ISNK2}
N 1820 400 1780 400 {lab=sink_gate}
N 1860 430 1860 460 {lab=VSS}
N 1860 400 1900 400 {lab=VSS}
N 2300 370 2300 340 {lab=ISNK3}
N 2260 400 2220 400 {lab=sink_gate}
N 2300 430 2300 460 {lab=VSS}
N 2300 400 2340 400 {lab=VSS}
N 2740 370 2740 340 {lab=ISNK4}
N 2700 400 2660 400 {lab=sink_gate}
N 2740 430 2740 460 {lab=VSS}
N 2740 400 2780 400 {lab=VSS}
N 3180 370 3180 340 {lab=ISNK5}
N 3140 400 3100 400 {lab=sink_gate}
N 3180 430 3180 460 {lab=VSS}
N 3180 400 3220 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 -1300 0 0 {name=MHDR
L=0.35
W=40
nf=8
ad=5.8 as=7.25
pd=42.32 ps=52.9
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -1300 0 0 {name=MP1
L=4
W=15
nf=3
ad=2.9 as=2.9
pd=21.16 ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -1300 0 0 {name=MP2
L=4
W=15
nf=3
ad=2.9 as=2.9
pd=21.16 ps=21.16
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -900 0 0 {name=MN1
L=2
W=20
nf=2
ad=2.9 as=5.8
pd=20.58 ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -900 0 0 {name=MN2
L=2
W=80
nf=8
ad=11.6 as=14.5
pd=82.32 ps=102.9
nrd=0.003625 nrs=0.003625
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 -550 0 0 {name=R1
W=1
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -1300 0 0 {name=MSU_PU
L=10
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -900 0 0 {name=MSU_DET
L=2
W=5
nf=1
ad=1.45 as=1.45
pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -900 0 0 {name=MSU_KICK
L=2
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -1300 0 0 {name=MPD_PG
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -900 0 0 {name=MPD_NG
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -900 0 0 {name=MPD_SG
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -900 0 0 {name=MPD_KICK
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 0 0 0 {name=MPR
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 400 0 0 {name=MNR
L=4
W=6.1
nf=1
ad=1.769 as=1.769
pd=12.78 ps=12.78
nrd=0.04754 nrs=0.04754
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MSRC0
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MSRC1
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 0 0 0 {name=MSRC2
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 0 0 0 {name=MSRC3
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 0 0 0 {name=MSRC4
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 0 0 0 {name=MSRC5
L=4
W=10
nf=2
ad=1.45 as=2.9
pd=10.58 ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MSNK0
L=4
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MSNK1
L=4
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 400 0 0 {name=MSNK2
L=4
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=MSNK3
L=4
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 400 0 0 {name=MSNK4
L=4
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 400 0 0 {name=MSNK5
L=4
W=6
nf=1
ad=1.74 as=1.74
pd=12.58 ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 -1240 3 0 {name=l0 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 20 -1300 0 0 {name=l1 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 100 -1360 1 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -1300 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -1240 3 0 {name=l4 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 460 -1300 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 540 -1360 1 0 {name=l6 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 580 -1300 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -1240 3 0 {name=l8 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 900 -1300 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 -1360 1 0 {name=l10 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1020 -1300 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -960 1 0 {name=l12 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -900 0 0 {name=l13 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 100 -840 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -900 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -960 1 0 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 460 -900 0 0 {name=l17 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 540 -840 3 0 {name=l18 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 580 -900 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -610 1 0 {name=l20 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 520 -490 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -550 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 -1240 3 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1780 -1300 0 0 {name=l24 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1860 -1360 1 0 {name=l25 sig_type=std_logic lab=pu_mid}
C {lab_pin.sym} 1900 -1300 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -960 1 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1780 -900 0 0 {name=l28 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1860 -840 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -900 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -960 1 0 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 -900 0 0 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2300 -840 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 -900 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -1240 3 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3100 -1300 0 0 {name=l36 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3180 -1360 1 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -1300 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -960 1 0 {name=l39 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3100 -900 0 0 {name=l40 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 3180 -840 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -900 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -960 1 0 {name=l43 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 3540 -900 0 0 {name=l44 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 3620 -840 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 -900 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 -960 1 0 {name=l47 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3980 -900 0 0 {name=l48 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 4060 -840 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 -900 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 60 3 0 {name=l51 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 0 0 0 {name=l52 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 100 -60 1 0 {name=l53 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 140 0 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 340 1 0 {name=l55 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 400 0 0 {name=l56 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 100 460 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 400 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 60 3 0 {name=l59 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} 900 0 0 0 {name=l60 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 -60 1 0 {name=l61 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1020 0 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 60 3 0 {name=l63 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 1340 0 0 0 {name=l64 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 -60 1 0 {name=l65 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1460 0 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 60 3 0 {name=l67 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} 1780 0 0 0 {name=l68 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1860 -60 1 0 {name=l69 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1900 0 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 60 3 0 {name=l71 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 2220 0 0 0 {name=l72 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2300 -60 1 0 {name=l73 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2340 0 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 60 3 0 {name=l75 sig_type=std_logic lab=ISRC4}
C {lab_pin.sym} 2660 0 0 0 {name=l76 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2740 -60 1 0 {name=l77 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2780 0 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 60 3 0 {name=l79 sig_type=std_logic lab=ISRC5}
C {lab_pin.sym} 3100 0 0 0 {name=l80 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3180 -60 1 0 {name=l81 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 3220 0 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 340 1 0 {name=l83 sig_type=std_logic lab=ISNK0}
C {lab_pin.sym} 900 400 0 0 {name=l84 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 980 460 3 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 340 1 0 {name=l87 sig_type=std_logic lab=ISNK1}
C {lab_pin.sym} 1340 400 0 0 {name=l88 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1420 460 3 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 400 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 340 1 0 {name=l91 sig_type=std_logic lab=ISNK2}
C {lab_pin.sym} 1780 400 0 0 {name=l92 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1860 460 3 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 340 1 0 {name=l95 sig_type=std_logic lab=ISNK3}
C {lab_pin.sym} 2220 400 0 0 {name=l96 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2300 460 3 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 400 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 340 1 0 {name=l99 sig_type=std_logic lab=ISNK4}
C {lab_pin.sym} 2660 400 0 0 {name=l100 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2740 460 3 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 400 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 340 1 0 {name=l103 sig_type=std_logic lab=ISNK5}
C {lab_pin.sym} 3100 400 0 0 {name=l104 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 3180 460 3 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 400 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -1300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -1260 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -1220 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -1180 0 0 {name=p3 lab=EN_N}
C {iopin.sym} -300 -1140 0 0 {name=p4 lab=ISRC0}
C {iopin.sym} -300 -1100 0 0 {name=p5 lab=ISRC1}
C {iopin.sym} -300 -1060 0 0 {name=p6 lab=ISRC2}
C {iopin.sym} -300 -1020 0 0 {name=p7 lab=ISRC3}
C {iopin.sym} -300 -980 0 0 {name=p8 lab=ISRC4}
C {iopin.sym} -300 -940 0 0 {name=p9 lab=ISRC5}
C {iopin.sym} -300 -900 0 0 {name=p10 lab=ISNK0}
C {iopin.sym} -300 -860 0 0 {name=p11 lab=ISNK1}
C {iopin.sym} -300 -820 0 0 {name=p12 lab=ISNK2}
C {iopin.sym} -300 -780 0 0 {name=p13 lab=ISNK3}
C {iopin.sym} -300 -740 0 0 {name=p14 lab=ISNK4}
C {iopin.sym} -300 -700 0 0 {name=p15 lab=ISNK5}
T {Output parks} 0 940 0 0 0.6 0.6 {}
T {Each handed-out line is parked at its rail, so the diodes in the user blocks
settle at once instead of bleeding down through their own subthreshold current.} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MPK_SRC0 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 1 {name=l107 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} -20 1200 0 0 {name=l108 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 20 1230 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {parks ISRC0 at VSS} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPK_SNK0 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1470 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l112 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1530 0 1 {name=l113 sig_type=std_logic lab=ISNK0}
C {lab_pin.sym} 20 1500 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {parks ISNK0 at VDD} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=MPK_SRC1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1170 0 1 {name=l115 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 420 1200 0 0 {name=l116 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 460 1230 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1200 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {parks ISRC1 at VSS} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1500 0 0 {name=MPK_SNK1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1470 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=l120 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 1530 0 1 {name=l121 sig_type=std_logic lab=ISNK1}
C {lab_pin.sym} 460 1500 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {parks ISNK1 at VDD} 480 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MPK_SRC2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 1 {name=l123 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} 860 1200 0 0 {name=l124 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 900 1230 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1200 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {parks ISRC2 at VSS} 920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1500 0 0 {name=MPK_SNK2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1470 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1500 0 0 {name=l128 sig_type=std_logic lab=EN}
C {lab_pin.sym} 900 1530 0 1 {name=l129 sig_type=std_logic lab=ISNK2}
C {lab_pin.sym} 900 1500 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {parks ISNK2 at VDD} 920 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=MPK_SRC3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 1170 0 1 {name=l131 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 1300 1200 0 0 {name=l132 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1340 1230 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1200 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {parks ISRC3 at VSS} 1360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1500 0 0 {name=MPK_SNK3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 1470 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1500 0 0 {name=l136 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1340 1530 0 1 {name=l137 sig_type=std_logic lab=ISNK3}
C {lab_pin.sym} 1340 1500 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {parks ISNK3 at VDD} 1360 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1200 0 0 {name=MPK_SRC4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1170 0 1 {name=l139 sig_type=std_logic lab=ISRC4}
C {lab_pin.sym} 1740 1200 0 0 {name=l140 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1780 1230 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1200 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {parks ISRC4 at VSS} 1800 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1500 0 0 {name=MPK_SNK4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1470 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1500 0 0 {name=l144 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1780 1530 0 1 {name=l145 sig_type=std_logic lab=ISNK4}
C {lab_pin.sym} 1780 1500 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {parks ISNK4 at VDD} 1800 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MPK_SRC5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 1170 0 1 {name=l147 sig_type=std_logic lab=ISRC5}
C {lab_pin.sym} 2180 1200 0 0 {name=l148 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 2220 1230 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1200 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {parks ISRC5 at VSS} 2240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1500 0 0 {name=MPK_SNK5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 1470 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1500 0 0 {name=l152 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 1530 0 1 {name=l153 sig_type=std_logic lab=ISNK5}
C {lab_pin.sym} 2220 1500 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {parks ISNK5 at VDD} 2240 1540 0 0 0.2 0.2 {}
T {wire estimates, 30 fF for each line routed to its block} 0 1700 0 0 0.3 0.3 {}
C {capa.sym} 0 1850 0 0 {name=CWISRC0 m=1 value=30f}
C {lab_pin.sym} 0 1820 0 1 {name=l155 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} 0 1880 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1850 0 0 {name=CWISNK0 m=1 value=30f}
C {lab_pin.sym} 200 1820 0 1 {name=l157 sig_type=std_logic lab=ISNK0}
C {lab_pin.sym} 200 1880 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 440 1850 0 0 {name=CWISRC1 m=1 value=30f}
C {lab_pin.sym} 440 1820 0 1 {name=l159 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 440 1880 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 640 1850 0 0 {name=CWISNK1 m=1 value=30f}
C {lab_pin.sym} 640 1820 0 1 {name=l161 sig_type=std_logic lab=ISNK1}
C {lab_pin.sym} 640 1880 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 880 1850 0 0 {name=CWISRC2 m=1 value=30f}
C {lab_pin.sym} 880 1820 0 1 {name=l163 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} 880 1880 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1850 0 0 {name=CWISNK2 m=1 value=30f}
C {lab_pin.sym} 1080 1820 0 1 {name=l165 sig_type=std_logic lab=ISNK2}
C {lab_pin.sym} 1080 1880 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1850 0 0 {name=CWISRC3 m=1 value=30f}
C {lab_pin.sym} 1320 1820 0 1 {name=l167 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 1320 1880 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 1520 1850 0 0 {name=CWISNK3 m=1 value=30f}
C {lab_pin.sym} 1520 1820 0 1 {name=l169 sig_type=std_logic lab=ISNK3}
C {lab_pin.sym} 1520 1880 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 1850 0 0 {name=CWISRC4 m=1 value=30f}
C {lab_pin.sym} 1760 1820 0 1 {name=l171 sig_type=std_logic lab=ISRC4}
C {lab_pin.sym} 1760 1880 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 1960 1850 0 0 {name=CWISNK4 m=1 value=30f}
C {lab_pin.sym} 1960 1820 0 1 {name=l173 sig_type=std_logic lab=ISNK4}
C {lab_pin.sym} 1960 1880 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 2200 1850 0 0 {name=CWISRC5 m=1 value=30f}
C {lab_pin.sym} 2200 1820 0 1 {name=l175 sig_type=std_logic lab=ISRC5}
C {lab_pin.sym} 2200 1880 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 1850 0 0 {name=CWISNK5 m=1 value=30f}
C {lab_pin.sym} 2400 1820 0 1 {name=l177 sig_type=std_logic lab=ISNK5}
C {lab_pin.sym} 2400 1880 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -1500 0 0 {name=MSU_PU2 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -1530 0 1 {name=l9001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1500 0 0 {name=l9002 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1860 -1470 0 1 {name=l9003 sig_type=std_logic lab=pu_mid}
C {lab_pin.sym} 1860 -1500 0 1 {name=l9004 sig_type=std_logic lab=VDD}
T {upper half of the start-up pull-up} 1880 -1490 0 0 0.2 0.2 {}
