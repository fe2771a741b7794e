v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating class-AB control of the output gates} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p_GP lab=GP}
C {iopin.sym} -400 -90 0 0 {name=p_GN lab=GN}
C {ipin.sym} -400 -60 0 0 {name=p_VFN lab=VFN}
C {ipin.sym} -400 -30 0 0 {name=p_VFP lab=VFP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFN L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {floating class-AB pair between GP and GN,
NMOS side, weak inversion} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MFP L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {floating class-AB pair, PMOS side, weak inversion} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNR1 L=1.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 1620 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {VFN stack, replica of Mn at half width,
so Mn idles near 10 uA from 5 uA} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MNR2 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2420 30 0 1 {name=l14 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 2380 0 0 0 {name=l15 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {VFN stack, replica of MFN.
In weak inversion the stack fits 1.62 V} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPR1 L=1.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=PR1}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {VFP stack, replica of Mp at half width} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MPR2 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 820 330 0 1 {name=l22 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 780 300 0 0 {name=l23 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {VFP stack, replica of MFP.
In weak inversion the stack fits 1.62 V} 740 360 0 0 0.2 0.2 {}
T {wire estimates} -60 600 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=CWGP m=1 value=20f}
C {lab_pin.sym} 0 670 0 1 {name=l25 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 730 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 400 700 0 0 {name=CWGN m=1 value=20f}
C {lab_pin.sym} 400 670 0 1 {name=l27 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 730 0 1 {name=l28 sig_type=std_logic lab=VSS}
