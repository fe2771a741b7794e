v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with six 5 uA sources and six 5 uA sinks, parked in power-down} -200 -300 0 0 0.8 0.8 {}
T {Start-up} 0 -140 0 0 0.6 0.6 {}
T {Bias core} 1080 -140 0 0 0.6 0.6 {}
T {Sink reference} 1960 -140 0 0 0.6 0.6 {}
T {Copies} 2320 -140 0 0 0.6 0.6 {}
T {Output parks} 3960 -140 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 3820 0 {}
C {iopin.sym} -200 2320 0 1 {name=p_VSS lab=VSS}
N -200 2320 3900 2320 {}
C {ipin.sym} -200 240 0 0 {name=p_EN lab=EN}
C {ipin.sym} -200 300 0 0 {name=p_EN_N lab=EN_N}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MSU_PU2 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MSU_PU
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
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MPD_KICK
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
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 1 {name=MSU_DET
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
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MSU_KICK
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
N 220 50 220 0 {}
N 220 80 220 50 {}
N 220 110 220 170 {}
C {lab_wire.sym} 220 150 0 0 {name=l1 sig_type=std_logic lab=pu_mid}
N 220 200 330 200 {}
N 330 200 330 0 {}
N 220 230 220 390 {}
N 220 420 220 450 {}
N 220 450 220 2320 {}
N 220 300 760 300 {}
C {lab_wire.sym} 420 300 0 0 {name=l2 sig_type=std_logic lab=kick}
N -200 300 20 300 {}
N 20 80 20 420 {}
N 20 80 180 80 {}
N 20 200 180 200 {}
N 20 420 180 420 {}
N 500 370 500 300 {}
N 500 400 500 430 {}
N 500 430 500 2320 {}
N 540 400 1080 400 {}
N 800 300 800 330 {}
N 800 330 800 2320 {}
N 800 270 800 240 {}
N 800 240 1200 240 {}
N 1200 240 1200 300 {}
T {upper half of the start-up pull-up} 350 60 0 0 0.2 0.2 {}
T {weak std-Vt pull-up, the only start-up
current once the core is up. Two L = 10
devices in series, because a single L = 20
one falls in a model bin whose Pclm is
negative at ss, which ngspice refuses when
it checks its models} 350 130 0 0 0.2 0.2 {}
T {holds kick low, so the start-up is off in
power-down} 240 470 0 0 0.2 0.2 {}
T {quarter of MN1: sinks 1.3 to 2.4 uA once
the core is up, 3 to 4 times the pull-up,
so kick falls below 50 mV} 520 440 0 0 0.2 0.2 {}
T {pulls pgate down while kick is high, W/L
0.2 keeps the output overshoot under 2.7x} 820 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 80 0 0 {name=MHDR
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
N 640 50 640 0 {}
N 640 80 640 50 {}
N 600 80 580 80 {}
C {lab_pin.sym} 580 80 0 0 {name=l3 sig_type=std_logic lab=EN_N}
N 640 110 640 160 {}
N 640 160 3540 160 {}
C {lab_wire.sym} 760 160 0 0 {name=l4 sig_type=std_logic lab=vdd_sw}
T {std-Vt header that is the off std-Vt
device on every PMOS leg in power-down,
about 10 mV drop at 48 to 66 uA} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po.sym} 1520 820 0 1 {name=R1
W=1
L=23.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 540 0 0 {name=MPD_NG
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
N 1080 160 1080 270 {}
N 1520 160 1520 270 {}
N 1080 300 980 300 {}
C {lab_pin.sym} 980 300 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 1520 300 1620 300 {}
C {lab_pin.sym} 1620 300 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 1120 300 1480 300 {}
N 1460 300 1460 360 {}
N 1460 360 1520 360 {}
N 1080 330 1080 670 {}
C {lab_wire.sym} 1080 460 0 0 {name=l7 sig_type=std_logic lab=ngate}
N 1120 700 1480 700 {}
N 1140 700 1140 640 {}
N 1140 640 1080 640 {}
N 1080 700 1080 730 {}
N 1080 730 1080 2320 {}
N 1520 330 1520 670 {}
C {lab_wire.sym} 1520 560 0 0 {name=l8 sig_type=std_logic lab=pgate}
N 1520 730 1520 790 {}
C {lab_wire.sym} 1520 770 0 0 {name=l9 sig_type=std_logic lab=rtop}
N 1520 850 1520 2320 {}
N 1520 700 1640 700 {}
N 1640 700 1640 2320 {}
N 1540 820 1640 820 {}
N 960 510 960 480 {}
N 960 480 1080 480 {}
N 960 540 960 570 {}
N 960 570 960 2320 {}
N 920 540 900 540 {}
C {lab_pin.sym} 900 540 0 0 {name=l10 sig_type=std_logic lab=EN_N}
T {lvt mirror to the diode branch, L = 4
keeps the 1:1 ratio against the Vds
difference} 1130 330 0 0 0.2 0.2 {}
T {lvt diode and master of every PMOS copy,
three 5/4 fingers give Vsg 0.85 V at
ss_cold} 1560 325 0 0 0.2 0.2 {}
T {core unit, W/L 10 holds it near weak
inversion where I = nVt*ln(K)/R spreads
least over corners} 1160 730 0 0 0.2 0.2 {}
T {K = 4: four times the MN1 fingers} 1660 680 0 0 0.2 0.2 {}
T {L tuned to centre the outputs in the
corner spread: 4.75 uA at tt, 7.9 kOhm
simulated (8.7 ss_cold, 7.0 ff_hot)} 1660 800 0 0 0.2 0.2 {}
T {parks ngate at VSS,
std-Vt minimum device} 830 590 0 0 0.2 0.2 {}
N 1520 400 3820 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 300 0 0 {name=MPD_PG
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
N 3820 330 3820 400 {}
N 3820 300 3820 270 {}
N 3820 270 3820 0 {}
N 3780 300 3760 300 {}
C {lab_pin.sym} 3760 300 0 0 {name=l11 sig_type=std_logic lab=EN}
T {parks pgate at VDD, std-Vt minimum device
driven rail to rail} 3860 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MPR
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
C {sky130_fd_pr/nfet_01v8.sym} 2040 2200 0 1 {name=MNR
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
N 1960 400 1960 300 {}
N 1960 300 1980 300 {}
N 2020 160 2020 270 {}
N 2020 300 2120 300 {}
C {lab_pin.sym} 2120 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 2020 330 2020 2170 {}
N 2020 2200 2020 2230 {}
N 2020 2230 2020 2320 {}
N 2060 2200 2080 2200 {}
N 2080 2200 2080 2080 {}
N 2020 2080 3900 2080 {}
C {lab_wire.sym} 2020 1900 0 0 {name=l13 sig_type=std_logic lab=sink_gate}
T {same copy as an ISRC output that feeds
the sink diode} 1740 430 0 0 0.2 0.2 {}
T {sink diode and master of the ISNK
copies, W 1.7% over theirs centres
the ISNK spread} 1760 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 2200 0 0 {name=MPD_SG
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
N 3900 2170 3900 2080 {}
N 3900 2200 3900 2230 {}
N 3900 2230 3900 2320 {}
N 3860 2200 3840 2200 {}
C {lab_pin.sym} 3840 2200 0 0 {name=l14 sig_type=std_logic lab=EN_N}
T {parks sink_gate at VSS, std-Vt minimum
device} 3960 2250 0 0 0.2 0.2 {}
T {MSRC0 to MSRC5, the ISRC copies, each with 2 of the 3 core fingers.
L = 4 for output resistance and W/L 2.5 for Vsd(sat) under 0.3 V} 2320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 300 0 0 {name=MSRC0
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
N 2280 400 2280 300 {}
N 2280 300 2300 300 {}
N 2340 160 2340 270 {}
N 2340 300 2440 300 {}
C {lab_pin.sym} 2440 300 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 2340 330 2340 1080 {}
N 2340 1080 4380 1080 {}
C {iopin.sym} 4380 1080 0 0 {name=p_ISRC0 lab=ISRC0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 300 0 0 {name=MSRC1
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
N 2520 400 2520 300 {}
N 2520 300 2540 300 {}
N 2580 160 2580 270 {}
N 2580 300 2680 300 {}
C {lab_pin.sym} 2680 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 2580 330 2580 960 {}
N 2580 960 4380 960 {}
C {iopin.sym} 4380 960 0 0 {name=p_ISRC1 lab=ISRC1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MSRC2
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
N 2760 400 2760 300 {}
N 2760 300 2780 300 {}
N 2820 160 2820 270 {}
N 2820 300 2920 300 {}
C {lab_pin.sym} 2920 300 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 2820 330 2820 840 {}
N 2820 840 4380 840 {}
C {iopin.sym} 4380 840 0 0 {name=p_ISRC2 lab=ISRC2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 300 0 0 {name=MSRC3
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
N 3000 400 3000 300 {}
N 3000 300 3020 300 {}
N 3060 160 3060 270 {}
N 3060 300 3160 300 {}
C {lab_pin.sym} 3160 300 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 3060 330 3060 720 {}
N 3060 720 4380 720 {}
C {iopin.sym} 4380 720 0 0 {name=p_ISRC3 lab=ISRC3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 300 0 0 {name=MSRC4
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
N 3240 400 3240 300 {}
N 3240 300 3260 300 {}
N 3300 160 3300 270 {}
N 3300 300 3400 300 {}
C {lab_pin.sym} 3400 300 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 3300 330 3300 600 {}
N 3300 600 4380 600 {}
C {iopin.sym} 4380 600 0 0 {name=p_ISRC4 lab=ISRC4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 300 0 0 {name=MSRC5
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
N 3480 400 3480 300 {}
N 3480 300 3500 300 {}
N 3540 160 3540 270 {}
N 3540 300 3640 300 {}
C {lab_pin.sym} 3640 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 3540 330 3540 480 {}
N 3540 480 4380 480 {}
C {iopin.sym} 4380 480 0 0 {name=p_ISRC5 lab=ISRC5}
T {MSNK0 to MSNK5, the ISNK copies of MNR. L = 4 for output resistance and small W for a fast sink_gate,
std-Vt so it is the off device in power-down} 2420 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2200 0 0 {name=MSNK0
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
N 2400 2080 2400 2200 {}
N 2400 2200 2420 2200 {}
N 2460 2200 2460 2230 {}
N 2460 2230 2460 2320 {}
N 2460 2170 2460 1320 {}
N 2460 1320 4380 1320 {}
C {iopin.sym} 4380 1320 0 0 {name=p_ISNK0 lab=ISNK0}
C {sky130_fd_pr/nfet_01v8.sym} 2680 2200 0 0 {name=MSNK1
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
N 2640 2080 2640 2200 {}
N 2640 2200 2660 2200 {}
N 2700 2200 2700 2230 {}
N 2700 2230 2700 2320 {}
N 2700 2170 2700 1440 {}
N 2700 1440 4380 1440 {}
C {iopin.sym} 4380 1440 0 0 {name=p_ISNK1 lab=ISNK1}
C {sky130_fd_pr/nfet_01v8.sym} 2920 2200 0 0 {name=MSNK2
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
N 2880 2080 2880 2200 {}
N 2880 2200 2900 2200 {}
N 2940 2200 2940 2230 {}
N 2940 2230 2940 2320 {}
N 2940 2170 2940 1560 {}
N 2940 1560 4380 1560 {}
C {iopin.sym} 4380 1560 0 0 {name=p_ISNK2 lab=ISNK2}
C {sky130_fd_pr/nfet_01v8.sym} 3160 2200 0 0 {name=MSNK3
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
N 3120 2080 3120 2200 {}
N 3120 2200 3140 2200 {}
N 3180 2200 3180 2230 {}
N 3180 2230 3180 2320 {}
N 3180 2170 3180 1680 {}
N 3180 1680 4380 1680 {}
C {iopin.sym} 4380 1680 0 0 {name=p_ISNK3 lab=ISNK3}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2200 0 0 {name=MSNK4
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
N 3360 2080 3360 2200 {}
N 3360 2200 3380 2200 {}
N 3420 2200 3420 2230 {}
N 3420 2230 3420 2320 {}
N 3420 2170 3420 1800 {}
N 3420 1800 4380 1800 {}
C {iopin.sym} 4380 1800 0 0 {name=p_ISNK4 lab=ISNK4}
C {sky130_fd_pr/nfet_01v8.sym} 3640 2200 0 0 {name=MSNK5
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
N 3600 2080 3600 2200 {}
N 3600 2200 3620 2200 {}
N 3660 2200 3660 2230 {}
N 3660 2230 3660 2320 {}
N 3660 2170 3660 1920 {}
N 3660 1920 4380 1920 {}
C {iopin.sym} 4380 1920 0 0 {name=p_ISNK5 lab=ISNK5}
T {Each handed-out line is parked at its rail, so the diodes in the
user blocks settle at once instead of bleeding down through
their own subthreshold current.
MPK_SRCk parks ISRCk at VSS, MPK_SNKk parks ISNKk at VDD.
CWISRCk and CWISNKk are wire estimates, 30 fF for each line
routed to its block.} 3960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 1130 0 0 {name=MPK_SRC0 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 1100 4060 1080 {}
N 4020 1130 4000 1130 {}
C {lab_pin.sym} 4000 1130 0 0 {name=l21 sig_type=std_logic lab=EN_N}
N 4060 1130 4060 1160 {}
N 4060 1160 4060 1180 {}
C {lab_pin.sym} 4060 1180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {capa.sym} 4220 1130 0 0 {name=CWISRC0 m=1 value=30f}
N 4220 1100 4220 1080 {}
N 4220 1160 4220 1180 {}
C {lab_pin.sym} 4220 1180 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 1010 0 0 {name=MPK_SRC1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 980 4060 960 {}
N 4020 1010 4000 1010 {}
C {lab_pin.sym} 4000 1010 0 0 {name=l24 sig_type=std_logic lab=EN_N}
N 4060 1010 4060 1040 {}
N 4060 1040 4060 1060 {}
C {lab_pin.sym} 4060 1060 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} 4220 1010 0 0 {name=CWISRC1 m=1 value=30f}
N 4220 980 4220 960 {}
N 4220 1040 4220 1060 {}
C {lab_pin.sym} 4220 1060 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 890 0 0 {name=MPK_SRC2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 860 4060 840 {}
N 4020 890 4000 890 {}
C {lab_pin.sym} 4000 890 0 0 {name=l27 sig_type=std_logic lab=EN_N}
N 4060 890 4060 920 {}
N 4060 920 4060 940 {}
C {lab_pin.sym} 4060 940 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {capa.sym} 4220 890 0 0 {name=CWISRC2 m=1 value=30f}
N 4220 860 4220 840 {}
N 4220 920 4220 940 {}
C {lab_pin.sym} 4220 940 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 770 0 0 {name=MPK_SRC3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 740 4060 720 {}
N 4020 770 4000 770 {}
C {lab_pin.sym} 4000 770 0 0 {name=l30 sig_type=std_logic lab=EN_N}
N 4060 770 4060 800 {}
N 4060 800 4060 820 {}
C {lab_pin.sym} 4060 820 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {capa.sym} 4220 770 0 0 {name=CWISRC3 m=1 value=30f}
N 4220 740 4220 720 {}
N 4220 800 4220 820 {}
C {lab_pin.sym} 4220 820 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 650 0 0 {name=MPK_SRC4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 620 4060 600 {}
N 4020 650 4000 650 {}
C {lab_pin.sym} 4000 650 0 0 {name=l33 sig_type=std_logic lab=EN_N}
N 4060 650 4060 680 {}
N 4060 680 4060 700 {}
C {lab_pin.sym} 4060 700 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {capa.sym} 4220 650 0 0 {name=CWISRC4 m=1 value=30f}
N 4220 620 4220 600 {}
N 4220 680 4220 700 {}
C {lab_pin.sym} 4220 700 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 530 0 0 {name=MPK_SRC5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 500 4060 480 {}
N 4020 530 4000 530 {}
C {lab_pin.sym} 4000 530 0 0 {name=l36 sig_type=std_logic lab=EN_N}
N 4060 530 4060 560 {}
N 4060 560 4060 580 {}
C {lab_pin.sym} 4060 580 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {capa.sym} 4220 530 0 0 {name=CWISRC5 m=1 value=30f}
N 4220 500 4220 480 {}
N 4220 560 4220 580 {}
C {lab_pin.sym} 4220 580 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1270 0 0 {name=MPK_SNK0 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 1300 4060 1320 {}
N 4020 1270 4000 1270 {}
C {lab_pin.sym} 4000 1270 0 0 {name=l39 sig_type=std_logic lab=EN}
N 4060 1270 4060 1240 {}
N 4060 1240 4060 1220 {}
C {lab_pin.sym} 4060 1220 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {capa.sym} 4220 1370 0 0 {name=CWISNK0 m=1 value=30f}
N 4220 1340 4220 1320 {}
N 4220 1400 4220 1420 {}
C {lab_pin.sym} 4220 1420 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1390 0 0 {name=MPK_SNK1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 1420 4060 1440 {}
N 4020 1390 4000 1390 {}
C {lab_pin.sym} 4000 1390 0 0 {name=l42 sig_type=std_logic lab=EN}
N 4060 1390 4060 1360 {}
N 4060 1360 4060 1340 {}
C {lab_pin.sym} 4060 1340 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {capa.sym} 4220 1490 0 0 {name=CWISNK1 m=1 value=30f}
N 4220 1460 4220 1440 {}
N 4220 1520 4220 1540 {}
C {lab_pin.sym} 4220 1540 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1510 0 0 {name=MPK_SNK2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 1540 4060 1560 {}
N 4020 1510 4000 1510 {}
C {lab_pin.sym} 4000 1510 0 0 {name=l45 sig_type=std_logic lab=EN}
N 4060 1510 4060 1480 {}
N 4060 1480 4060 1460 {}
C {lab_pin.sym} 4060 1460 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {capa.sym} 4220 1610 0 0 {name=CWISNK2 m=1 value=30f}
N 4220 1580 4220 1560 {}
N 4220 1640 4220 1660 {}
C {lab_pin.sym} 4220 1660 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1630 0 0 {name=MPK_SNK3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 1660 4060 1680 {}
N 4020 1630 4000 1630 {}
C {lab_pin.sym} 4000 1630 0 0 {name=l48 sig_type=std_logic lab=EN}
N 4060 1630 4060 1600 {}
N 4060 1600 4060 1580 {}
C {lab_pin.sym} 4060 1580 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {capa.sym} 4220 1730 0 0 {name=CWISNK3 m=1 value=30f}
N 4220 1700 4220 1680 {}
N 4220 1760 4220 1780 {}
C {lab_pin.sym} 4220 1780 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1750 0 0 {name=MPK_SNK4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 1780 4060 1800 {}
N 4020 1750 4000 1750 {}
C {lab_pin.sym} 4000 1750 0 0 {name=l51 sig_type=std_logic lab=EN}
N 4060 1750 4060 1720 {}
N 4060 1720 4060 1700 {}
C {lab_pin.sym} 4060 1700 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {capa.sym} 4220 1850 0 0 {name=CWISNK4 m=1 value=30f}
N 4220 1820 4220 1800 {}
N 4220 1880 4220 1900 {}
C {lab_pin.sym} 4220 1900 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1870 0 0 {name=MPK_SNK5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 1900 4060 1920 {}
N 4020 1870 4000 1870 {}
C {lab_pin.sym} 4000 1870 0 0 {name=l54 sig_type=std_logic lab=EN}
N 4060 1870 4060 1840 {}
N 4060 1840 4060 1820 {}
C {lab_pin.sym} 4060 1820 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {capa.sym} 4220 1970 0 0 {name=CWISNK5 m=1 value=30f}
N 4220 1940 4220 1920 {}
N 4220 2000 4220 2020 {}
C {lab_pin.sym} 4220 2020 0 1 {name=l56 sig_type=std_logic lab=VSS}
