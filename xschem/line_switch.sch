v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line switch between the core's Z copies (ZI) and the line (Z)} -100 -640 0 0 0.4 0.4 {}
T {ZI sits on VREF in power-down and through a hold after PD release, so both regulated cascodes
settle while they carry current. The trip of the hold timer opens MCLAMP, and three gates later
the series switch closes. At PD entry EN opens the series switch at once, and MCLAMP closes
when MRESET has emptied the timer.} -100 -590 0 0 0.2 0.2 {}
C {iopin.sym} -100 -400 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -100 300 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -100 -220 0 0 {name=p_IB lab=IB}
C {ipin.sym} -100 440 0 0 {name=p_EN lab=EN}
C {ipin.sym} -100 480 0 0 {name=p_EN_N lab=EN_N}
C {iopin.sym} -100 520 0 1 {name=p_VREF lab=VREF}
N -100 -400 80 -400 {}
N 80 -400 260 -400 {}
N 260 -400 620 -400 {}
N 620 -400 1060 -400 {}
N 1060 -400 1360 -400 {}
N 1360 -400 1500 -400 {}
N 1500 -400 1660 -400 {}
N 1660 -400 1820 -400 {}
N -100 300 260 300 {}
N 260 300 420 300 {}
N 420 300 620 300 {}
N 620 300 1060 300 {}
N 1060 300 1360 300 {}
N 1360 300 1500 300 {}
N 1500 300 1660 300 {}
N 1660 300 1960 300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 1 {name=MTIMER_D L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 80 -400 80 -330 {}
N 80 -300 80 -330 {}
N 80 -270 80 -220 {}
N -100 -220 80 -220 {}
N 80 -220 160 -220 {}
N 160 -220 160 -300 {}
N 120 -300 160 -300 {}
N 160 -300 220 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MTIMER L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 260 -400 260 -330 {}
N 260 -300 260 -330 {}
T {MTIMER_D: as bias_gen's line devices,
5 uA from the spare sink.
MTIMER: a fifth of it, 1 uA} -100 -500 0 0 0.2 0.2 {}
N 260 -270 260 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 130 0 0 {name=CTIMER W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 260 0 260 100 {}
N 260 160 260 300 {}
N 260 0 420 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 130 0 0 {name=MRESET L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 420 0 420 100 {}
N 420 130 420 160 {}
N 420 160 420 300 {}
C {lab_pin.sym} 380 130 0 0 {name=l1 sig_type=std_logic lab=EN_N}
N 420 0 540 0 {}
T {CTIMER: 1 pF, trips near 1.0 V.
Hold 1.67 us at ss_cold and 1.07 us
at ss_lowres, where the loops need
1.01 and 0.89 us, 1.15 us at tt and
0.79 us at ff_hot (loops 0.40, 0.32)} 0 340 0 0 0.2 0.2 {}
T {MRESET empties CTIMER within
10 ns of PD entry. L = 0.5 keeps
its leakage off the ramp} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MTRIP_P1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=MTRIP_P2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MTRIP_N2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MTRIP_N1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 820 -180 0 0 {name=MTRIP_PF L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=MTRIP_NF L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 620 -400 620 -330 {}
N 620 -300 620 -330 {}
N 620 -270 620 -240 {}
N 620 -240 620 -210 {}
N 620 -240 840 -240 {}
N 840 -240 840 -210 {}
N 620 -150 620 -60 {}
N 620 -60 620 30 {}
N 620 90 620 120 {}
N 620 120 620 150 {}
N 620 120 840 120 {}
N 840 120 840 90 {}
N 620 180 620 210 {}
N 620 210 620 300 {}
N 540 -300 580 -300 {}
N 540 -300 540 -180 {}
N 540 -180 580 -180 {}
N 540 -180 540 0 {}
N 540 0 540 60 {}
N 540 60 580 60 {}
N 540 60 540 180 {}
N 540 180 580 180 {}
N 620 -180 700 -180 {}
C {lab_pin.sym} 700 -180 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 620 60 700 60 {}
C {lab_pin.sym} 700 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 620 -60 760 -60 {}
N 760 -60 760 -180 {}
N 760 -180 800 -180 {}
N 760 -60 760 60 {}
N 760 60 800 60 {}
N 760 -60 1000 -60 {}
C {lab_pin.sym} 840 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 840 -180 920 -180 {}
C {lab_pin.sym} 920 -180 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 840 60 920 60 {}
C {lab_pin.sym} 920 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {Schmitt trigger. lvt pull-ups, so
a mid-supply input still switches it
on 1.62 V. MTRIP_PF and MTRIP_NF
set the hysteresis. MTRIP_PF is not
lvt, because it is off in power-down
and an lvt one leaks 28 nA at ff_hot} 480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MINV1_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MINV1_N L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1060 -400 1060 -230 {}
N 1060 -200 1060 -230 {}
N 1060 -170 1060 -60 {}
N 1060 -60 1060 10 {}
N 1060 40 1060 70 {}
N 1060 70 1060 300 {}
N 1000 -200 1020 -200 {}
N 1000 -200 1000 -60 {}
N 1000 -60 1000 40 {}
N 1000 40 1020 40 {}
N 1060 -60 1100 -60 {}
N 1100 -60 1300 -60 {}
N 1100 -60 1100 160 {}
N 1100 160 1120 160 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 160 0 0 {name=MCLAMP L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1160 130 0 1 {name=l8 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1160 190 0 1 {name=l9 sig_type=std_logic lab=ZI}
N 1160 160 1240 160 {}
C {lab_pin.sym} 1240 160 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {MCLAMP: lvt, Vsg = 1.0 V from VREF,
40 mV at 27 uA at ss_cold. It opens
one gate after the trip, and the
series switch closes three gates
after MCLAMP opens} 1000 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -200 0 0 {name=MINV2_P L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1340 40 0 0 {name=MINV2_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1360 -400 1360 -230 {}
N 1360 -200 1360 -230 {}
N 1360 -170 1360 -60 {}
N 1360 -60 1360 10 {}
N 1360 40 1360 70 {}
N 1360 70 1360 300 {}
N 1300 -200 1320 -200 {}
N 1300 -200 1300 -60 {}
N 1300 -60 1300 40 {}
N 1300 40 1320 40 {}
N 1360 -60 1440 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -200 0 0 {name=MINV3_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 40 0 0 {name=MINV3_N L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1500 -400 1500 -230 {}
N 1500 -200 1500 -230 {}
N 1500 -170 1500 -60 {}
N 1500 -60 1500 10 {}
N 1500 40 1500 70 {}
N 1500 70 1500 300 {}
N 1440 -200 1460 -200 {}
N 1440 -200 1440 -60 {}
N 1440 -60 1440 40 {}
N 1440 40 1460 40 {}
N 1500 -60 1580 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -200 0 0 {name=MNAND_P1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MNAND_P2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1640 40 0 0 {name=MNAND_N1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1640 160 0 0 {name=MNAND_N2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1660 -400 1660 -230 {}
N 1660 -200 1660 -230 {}
N 1820 -400 1820 -230 {}
N 1820 -200 1820 -230 {}
N 1660 -170 1660 -120 {}
N 1820 -170 1820 -120 {}
N 1660 -120 1820 -120 {}
N 1660 -120 1660 -60 {}
N 1660 -60 1660 10 {}
N 1660 70 1660 130 {}
N 1660 160 1660 190 {}
N 1660 190 1660 300 {}
N 1580 -200 1620 -200 {}
N 1580 -200 1580 -60 {}
N 1580 -60 1580 40 {}
N 1580 40 1620 40 {}
C {lab_pin.sym} 1780 -200 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 160 0 0 {name=l12 sig_type=std_logic lab=EN}
N 1660 40 1740 40 {}
C {lab_pin.sym} 1740 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {Devices that are off in power-down
have L = 0.5 (MINV1_P, MINV2_N,
MINV3_P, MINV4_P). At L = 0.15 the
chain leaked 314 nA at ff_hot} 1300 460 0 0 0.2 0.2 {}
T {MNAND_P2 opens the series switch
straight from EN at PD entry, in
0.3 ns at ss_cold, before the parks
act on the copies} 1580 340 0 0 0.2 0.2 {}
N 1660 -60 1880 -60 {}
N 1880 -60 2240 -60 {}
N 2240 -60 2240 -20 {}
N 1880 -60 1880 120 {}
N 1880 120 1920 120 {}
N 1880 120 1880 240 {}
N 1880 240 1920 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 120 0 0 {name=MINV4_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1940 240 0 0 {name=MINV4_N L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1960 120 1960 90 {}
C {lab_pin.sym} 1960 90 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1960 150 1960 180 {}
N 1960 180 1960 210 {}
N 1960 240 1960 270 {}
N 1960 270 1960 300 {}
N 1960 180 2020 180 {}
N 2020 180 2020 320 {}
N 2020 320 2240 320 {}
C {iopin.sym} 2100 150 0 1 {name=p_ZI lab=ZI}
N 2100 150 2140 150 {}
N 2140 150 2180 150 {}
C {capa.sym} 2140 180 0 0 {name=CWZI m=1 value=25f}
C {lab_pin.sym} 2140 210 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 2210 20 2180 20 {}
N 2180 20 2180 150 {}
N 2180 150 2180 280 {}
N 2180 280 2210 280 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 1 0 {name=MSERIES_P L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 300 3 0 {name=MSERIES_N L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2240 20 2240 120 {}
C {lab_pin.sym} 2240 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 2240 280 2240 180 {}
C {lab_pin.sym} 2240 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 2270 20 2300 20 {}
N 2300 20 2300 150 {}
N 2300 150 2300 280 {}
N 2300 280 2270 280 {}
N 2300 150 2360 150 {}
N 2360 150 2440 150 {}
C {capa.sym} 2360 180 0 0 {name=CWZ m=1 value=25f}
C {lab_pin.sym} 2360 210 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {iopin.sym} 2440 150 0 0 {name=p_Z lab=Z}
T {MSERIES_P: lvt, 10 mV at 27 uA
with V(Z) = 1.2 V at ss_cold.
MSERIES_N: 8 mV at 27 uA with
V(Z) = 0.6 V. In power-down both
gates are reverse-biased, 3 pA
into Z at ff_hot} 2120 400 0 0 0.2 0.2 {}
T {CWZI, CWZ: wire estimates} 2120 540 0 0 0.2 0.2 {}
