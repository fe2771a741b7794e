v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulation amplifier of MZPC. NMOS-input symmetrical OTA, so CGP swings close to both rails} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 1400 0 {}
C {iopin.sym} -200 900 0 1 {name=p_VSS lab=VSS}
N -200 900 1400 900 {}
C {ipin.sym} -200 260 0 0 {name=p_INP lab=INP}
C {ipin.sym} -200 300 0 0 {name=p_INN lab=INN}
C {ipin.sym} -200 340 0 0 {name=p_IB lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 100 0 1 {name=M5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 100 0 0 {name=M3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 100 0 1 {name=M4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 100 0 0 {name=M6 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 200 100 200 70 {}
N 200 70 200 0 {}
N 480 100 480 70 {}
N 480 70 480 0 {}
N 760 100 760 70 {}
N 760 70 760 0 {}
N 1040 100 1040 70 {}
N 1040 70 1040 0 {}
N 240 100 440 100 {}
N 420 100 420 160 {}
N 420 160 480 160 {}
N 800 100 1000 100 {}
N 820 100 820 160 {}
N 820 160 760 160 {}
T {1:1 copy into the
NMOS mirror} 0 150 0 0 0.2 0.2 {}
T {PMOS diode load} 510 20 0 0 0.2 0.2 {}
T {as M3} 680 20 0 0 0.2 0.2 {}
T {output pull-up, 1:1} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 1 {name=M1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 300 0 0 {name=M2 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 480 130 480 270 {}
C {lab_wire.sym} 480 220 0 0 {name=l1 sig_type=std_logic lab=PA}
N 760 130 760 270 {}
C {lab_wire.sym} 760 220 0 0 {name=l2 sig_type=std_logic lab=PB}
N 520 300 560 300 {}
C {lab_pin.sym} 560 300 0 1 {name=l3 sig_type=std_logic lab=INN}
N 720 300 680 300 {}
C {lab_pin.sym} 680 300 0 0 {name=l4 sig_type=std_logic lab=INP}
N 480 300 380 300 {}
C {lab_pin.sym} 380 300 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 760 300 860 300 {}
C {lab_pin.sym} 860 300 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 480 330 480 380 {}
N 480 380 760 380 {}
N 760 380 760 330 {}
C {lab_wire.sym} 540 380 0 0 {name=l7 sig_type=std_logic lab=S}
T {input pair. L = 2 for gain, because
any DP to DZP offset is a copy error} 240 420 0 0 0.2 0.2 {}
T {as M1} 780 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 700 0 1 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 700 0 0 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 200 130 200 670 {}
C {lab_wire.sym} 200 400 0 0 {name=l8 sig_type=std_logic lab=NA}
N 1040 130 1040 670 {}
N 240 700 1000 700 {}
N 260 700 260 640 {}
N 260 640 200 640 {}
N 200 700 200 730 {}
N 200 730 200 900 {}
N 1040 700 1040 730 {}
N 1040 730 1040 900 {}
T {NMOS mirror
diode} 0 750 0 0 0.2 0.2 {}
T {output pull-down, 1:1} 1060 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 800 0 1 {name=MTD L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MT L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 620 770 620 380 {}
N 460 800 580 800 {}
N 500 800 500 750 {}
N 500 750 420 750 {}
N 420 770 420 740 {}
C {lab_pin.sym} 420 740 0 0 {name=l9 sig_type=std_logic lab=IB}
N 420 800 420 830 {}
N 420 830 420 900 {}
N 620 800 620 830 {}
N 620 830 620 900 {}
T {tail diode,
5 uA} 300 840 0 0 0.2 0.2 {}
T {tail 5 uA, 1:1 with MTD} 710 800 0 0 0.2 0.2 {}
N 1040 400 1400 400 {}
C {opin.sym} 1400 400 0 0 {name=p_OUT lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 340 2 1 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1220 370 1220 400 {}
N 1220 310 1220 0 {}
T {loop compensation, 0.3 pF to VDD, which the output follows: sets
the regulated-cascode loop near 14 MHz with 65 degrees of margin} 1260 230 0 0 0.2 0.2 {}
C {capa.sym} 1220 470 0 0 {name=CWOUT m=1 value=10f}
N 1220 440 1220 400 {}
N 1220 500 1220 900 {}
T {wire estimate} 1260 520 0 0 0.2 0.2 {}
