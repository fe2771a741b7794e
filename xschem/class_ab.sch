v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating class-AB control of the output gates} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 1500 0 {}
C {iopin.sym} -200 800 0 1 {name=p_VSS lab=VSS}
N -200 800 1500 800 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPR1 L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 220 0 0 {name=MPR2 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 220 70 220 0 {}
N 220 100 220 70 {}
N 220 130 220 190 {}
N 180 100 160 100 {}
N 160 100 160 160 {}
N 160 160 220 160 {}
C {lab_wire.sym} 220 180 0 0 {name=l1 sig_type=std_logic lab=PR1}
N 220 220 320 220 {}
N 320 220 320 0 {}
N 180 220 160 220 {}
N 160 220 160 280 {}
N 160 280 220 280 {}
N 220 250 220 320 {}
C {ipin.sym} -200 320 0 0 {name=p_VFP lab=VFP}
N -200 320 220 320 {}
N 220 320 640 320 {}
N 640 320 640 400 {}
N 640 400 680 400 {}
T {VFP stack, Mp replica at quarter width,
so Mp idles near 20 to 25 uA} 340 80 0 0 0.2 0.2 {}
T {VFP stack, replica of MFP. In weak
inversion the stack fits 1.62 V} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 620 0 0 {name=MNR2 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 740 0 0 {name=MNR1 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 220 770 220 800 {}
N 220 740 220 770 {}
N 220 710 220 650 {}
N 180 740 160 740 {}
N 160 740 160 680 {}
N 160 680 220 680 {}
C {lab_wire.sym} 220 700 0 0 {name=l2 sig_type=std_logic lab=NR1}
N 220 620 320 620 {}
N 320 620 320 800 {}
N 180 620 160 620 {}
N 160 620 160 560 {}
N 220 590 220 560 {}
C {ipin.sym} -200 560 0 0 {name=p_VFN lab=VFN}
N -200 560 220 560 {}
N 220 560 1040 560 {}
N 1040 560 1040 400 {}
N 1040 400 1080 400 {}
T {VFN stack, replica of MFN. In weak
inversion the stack fits 1.62 V} 340 600 0 0 0.2 0.2 {}
T {VFN stack, Mn replica at a fifth of its W/L,
so Mn idles near 25 uA at tt} 340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MFP L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=MFN L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 720 370 720 340 {}
N 720 340 1500 340 {}
N 1120 370 1120 340 {}
N 720 430 720 460 {}
N 720 460 1500 460 {}
N 1120 430 1120 460 {}
N 720 400 820 400 {}
C {lab_pin.sym} 820 400 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 1120 400 1220 400 {}
C {lab_pin.sym} 1220 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {iopin.sym} 1500 340 0 0 {name=p_GP lab=GP}
C {iopin.sym} 1500 460 0 0 {name=p_GN lab=GN}
T {floating class-AB pair, PMOS side, weak inversion} 660 230 0 0 0.2 0.2 {}
T {floating class-AB pair between GP and GN,
NMOS side, weak inversion} 1060 500 0 0 0.2 0.2 {}
C {capa.sym} 1340 280 2 1 {name=CWGP m=1 value=20f}
N 1340 310 1340 340 {}
N 1340 250 1340 220 {}
C {lab_pin.sym} 1340 220 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 560 0 0 {name=CWGN m=1 value=20f}
N 1400 530 1400 460 {}
N 1400 590 1400 800 {}
T {wire estimates} 1300 140 0 0 0.2 0.2 {}
T {20 uA of idle current splits the copies more
linearly, so copy mismatch bends the transfer less} 660 640 0 0 0.2 0.2 {}
