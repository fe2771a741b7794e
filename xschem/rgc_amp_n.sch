v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulation amplifier of MZNC. PMOS-input OTA with NMOS mirror load} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 1200 0 {}
C {iopin.sym} -200 720 0 1 {name=p_VSS lab=VSS}
N -200 720 1200 720 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 100 0 1 {name=MTD L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 100 0 0 {name=MT L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 220 70 220 0 {}
N 220 100 220 70 {}
N 580 70 580 0 {}
N 580 100 580 70 {}
N 260 100 540 100 {}
N 300 100 300 160 {}
N 300 160 220 160 {}
N 220 130 220 180 {}
C {ipin.sym} -200 180 0 0 {name=p_IB lab=IB}
N -200 180 220 180 {}
T {tail diode, 5 uA} 0 60 0 0 0.2 0.2 {}
T {tail 5 uA, 1:1 with MTD} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 300 0 0 {name=M1 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 300 0 1 {name=M2 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 580 130 580 240 {}
N 400 270 400 240 {}
N 400 240 740 240 {}
N 740 240 740 270 {}
C {lab_wire.sym} 500 240 0 0 {name=l1 sig_type=std_logic lab=S}
N 400 300 500 300 {}
C {lab_pin.sym} 500 300 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 740 300 640 300 {}
C {lab_pin.sym} 640 300 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {ipin.sym} -200 300 0 0 {name=p_INP lab=INP}
N -200 300 360 300 {}
C {ipin.sym} -200 360 0 0 {name=p_INN lab=INN}
N 780 300 820 300 {}
C {lab_pin.sym} 820 300 0 1 {name=l4 sig_type=std_logic lab=INN}
T {PMOS input pair, inputs sit near 0.25 V.
L = 2 for gain} 140 330 0 0 0.2 0.2 {}
T {as M1} 880 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 520 0 1 {name=M3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 520 0 0 {name=M4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 400 330 400 490 {}
N 440 520 700 520 {}
N 480 520 480 440 {}
N 480 440 400 440 {}
C {lab_wire.sym} 400 400 0 0 {name=l5 sig_type=std_logic lab=NA}
N 400 520 400 550 {}
N 400 550 400 720 {}
N 740 520 740 550 {}
N 740 550 740 720 {}
T {NMOS mirror load,
diode side} 180 560 0 0 0.2 0.2 {}
T {NMOS mirror load,
output side} 760 560 0 0 0.2 0.2 {}
N 740 330 740 490 {}
N 740 400 1200 400 {}
C {opin.sym} 1200 400 0 0 {name=p_OUT lab=OUT}
C {capa.sym} 920 460 0 0 {name=CWOUT m=1 value=10f}
N 920 430 920 400 {}
N 920 490 920 720 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 460 0 0 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1040 430 1040 400 {}
N 1040 490 1040 720 {}
T {wire estimate} 830 640 0 0 0.2 0.2 {}
T {loop compensation, 0.3 pF: sets the regulated-cascode
loop near 13 MHz with 85 degrees of margin} 880 330 0 0 0.2 0.2 {}
