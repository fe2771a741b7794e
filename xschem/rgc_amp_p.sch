v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulation amplifier of MZPC. NMOS-input symmetrical OTA, so CGP swings close to both rails} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p_INP lab=INP}
C {ipin.sym} -400 -90 0 0 {name=p_INN lab=INN}
C {opin.sym} -400 -60 0 0 {name=p_OUT lab=OUT}
C {ipin.sym} -400 -30 0 0 {name=p_IB lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTD L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail diode, 5 uA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MT L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 5 uA, 1:1 with MTD} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1620 30 0 1 {name=l10 sig_type=std_logic lab=S}
C {lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input pair. L = 2 for gain, because
any DP to DZP offset is a copy error} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M2 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 30 0 1 {name=l14 sig_type=std_logic lab=S}
C {lab_pin.sym} 2380 0 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as M1} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=PA}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS diode load} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 300 0 0 {name=l23 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {as M3} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 330 0 1 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1580 300 0 0 {name=l27 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1620 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {1:1 copy into the NMOS mirror} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=M6 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 330 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 300 0 0 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output pull-up, 1:1} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 630 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NMOS mirror diode} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 630 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l39 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output pull-down, 1:1} 740 660 0 0 0.2 0.2 {}
T {wire estimates} -60 900 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=CWOUT m=1 value=10f}
C {lab_pin.sym} 0 970 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 1030 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 1030 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {loop compensation, 0.3 pF to VDD, which the output follows: sets
the regulated-cascode loop near 14 MHz with 65 degrees of margin} 860 980 0 0 0.2 0.2 {}
