v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XD clamp and gate parks for power-down} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p_VREF lab=VREF}
C {iopin.sym} -400 -90 0 0 {name=p_XD lab=XD}
C {iopin.sym} -400 -60 0 0 {name=p_GP lab=GP}
C {iopin.sym} -400 -30 0 0 {name=p_GN lab=GN}
C {iopin.sym} -400 0 0 0 {name=p_CGP lab=CGP}
C {iopin.sym} -400 30 0 0 {name=p_CGN lab=CGN}
C {ipin.sym} -400 60 0 0 {name=p_EN lab=EN}
C {ipin.sym} -400 90 0 0 {name=p_EN_N lab=EN_N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MCLAMP L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=XD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {lvt, well on VDD. 4.8 kohm at ss_cold in power-down. Off, 1.4 pA at ff_hot and 1.5 fF on XD} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPARK_GP L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {5 pF to within 10 mV of VDD in 0.26 us at ss_cold. L = 0.5 because L = 0.15 leaks 57 nA at ff_hot} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPARK_CGP L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l10 sig_type=std_logic lab=CGP}
C {lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {as MPARK_GP} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MPARK_GN L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 820 220 0 1 {name=l13 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 280 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 250 0 0 {name=l15 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 820 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {5 pF to within 10 mV of VSS in 0.08 us at ss_cold, 8 pA off at ff_hot} 740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MPARK_CGN L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 220 0 1 {name=l17 sig_type=std_logic lab=CGN}
C {lab_pin.sym} 1620 280 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 250 0 0 {name=l19 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 1620 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MPARK_GN} 1540 310 0 0 0.2 0.2 {}
