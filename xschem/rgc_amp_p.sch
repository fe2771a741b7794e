v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulation amplifier of MZPC, NMOS pair into a PMOS folded cascode} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 2000 0 {}
C {iopin.sym} -200 900 0 1 {name=p_VSS lab=VSS}
N -200 900 2000 900 {}
C {ipin.sym} -200 300 0 0 {name=p_INP lab=INP}
C {ipin.sym} -200 340 0 0 {name=p_INN lab=INN}
C {ipin.sym} -200 740 0 0 {name=p_IB lab=IB}
C {opin.sym} 2000 560 0 0 {name=p_OUT lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 800 0 1 {name=MTD L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N -200 740 160 740 {}
N 160 740 160 770 {}
N 160 740 240 740 {}
N 240 740 240 800 {}
N 200 800 240 800 {}
N 240 800 380 800 {}
N 160 800 160 830 {}
N 160 830 160 900 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MBS L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 420 800 420 830 {}
N 420 830 420 900 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MSD L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 420 100 420 70 {}
N 420 70 420 0 {}
N 420 130 420 160 {}
N 420 160 420 770 {}
N 420 160 360 160 {}
N 360 160 360 100 {}
N 360 100 380 100 {}
C {lab_wire.sym} 420 450 0 0 {name=l1 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 800 0 0 {name=MBC L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 680 800 680 830 {}
N 680 830 680 900 {}
N 640 800 600 800 {}
C {lab_pin.sym} 600 800 0 0 {name=l2 sig_type=std_logic lab=IB}
C {sky130_fd_pr/res_high_po.sym} 680 100 2 0 {name=RCA W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 680 70 680 0 {}
N 680 130 680 210 {}
C {lab_wire.sym} 680 170 0 0 {name=l3 sig_type=std_logic lab=RCA}
N 700 100 740 100 {}
C {lab_pin.sym} 740 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 240 0 0 {name=MCA L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 680 240 740 240 {}
C {lab_pin.sym} 740 240 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 680 270 680 300 {}
N 680 300 680 770 {}
N 680 300 620 300 {}
N 620 300 620 240 {}
N 620 240 640 240 {}
C {lab_wire.sym} 680 450 0 0 {name=l6 sig_type=std_logic lab=VCA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 100 0 1 {name=MS1 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 100 0 0 {name=MS2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1000 100 1000 70 {}
N 1000 70 1000 0 {}
N 1600 100 1600 70 {}
N 1600 70 1600 0 {}
N 1040 100 1560 100 {}
C {lab_wire.sym} 1300 100 0 0 {name=l7 sig_type=std_logic lab=PB}
N 1000 130 1000 230 {}
N 1000 230 1000 330 {}
C {lab_wire.sym} 1000 180 0 0 {name=l8 sig_type=std_logic lab=FA}
N 1600 130 1600 230 {}
N 1600 230 1600 330 {}
C {lab_wire.sym} 1600 180 0 0 {name=l9 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 360 0 0 {name=MC1 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1000 360 1060 360 {}
C {lab_pin.sym} 1060 360 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 960 360 920 360 {}
C {lab_pin.sym} 920 360 0 0 {name=l11 sig_type=std_logic lab=VCA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 360 0 1 {name=MC2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1600 360 1540 360 {}
C {lab_pin.sym} 1540 360 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 1640 360 1680 360 {}
C {lab_pin.sym} 1680 360 0 1 {name=l13 sig_type=std_logic lab=VCA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 760 0 1 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 760 0 0 {name=M8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1000 760 1000 790 {}
N 1000 790 1000 900 {}
N 1600 760 1600 790 {}
N 1600 790 1600 900 {}
N 1000 390 1000 680 {}
N 1000 680 1000 730 {}
C {lab_wire.sym} 1000 560 0 0 {name=l14 sig_type=std_logic lab=NA}
N 1000 680 1080 680 {}
N 1080 680 1080 760 {}
N 1040 760 1080 760 {}
N 1080 760 1560 760 {}
N 1600 390 1600 560 {}
N 1600 560 1600 730 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 480 0 0 {name=M1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 480 0 1 {name=M2 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1200 450 1200 230 {}
N 1200 230 1000 230 {}
N 1400 450 1400 230 {}
N 1400 230 1600 230 {}
N 1160 480 1120 480 {}
C {lab_pin.sym} 1120 480 0 0 {name=l15 sig_type=std_logic lab=INP}
N 1440 480 1480 480 {}
C {lab_pin.sym} 1480 480 0 1 {name=l16 sig_type=std_logic lab=INN}
N 1200 480 1240 480 {}
C {lab_pin.sym} 1240 480 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1400 480 1360 480 {}
C {lab_pin.sym} 1360 480 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 1200 510 1200 560 {}
N 1200 560 1300 560 {}
N 1300 560 1400 560 {}
N 1400 560 1400 510 {}
C {lab_wire.sym} 1240 560 0 0 {name=l19 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 640 0 0 {name=MT L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1300 610 1300 560 {}
N 1260 640 1220 640 {}
C {lab_pin.sym} 1220 640 0 0 {name=l20 sig_type=std_logic lab=IB}
N 1300 640 1300 670 {}
N 1300 670 1300 700 {}
C {lab_pin.sym} 1300 700 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1600 560 1760 560 {}
N 1760 560 1860 560 {}
N 1860 560 2000 560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 480 2 1 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1760 510 1760 560 {}
N 1760 450 1760 0 {}
C {capa.sym} 1860 620 0 0 {name=CWOUT m=1 value=10f}
N 1860 590 1860 560 {}
N 1860 650 1860 900 {}
T {tail reference, 5 uA} -120 790 0 0 0.2 0.2 {}
T {folding-source diode, 5 uA} 440 160 0 0 0.2 0.2 {}
T {5 uA into MSD} 440 690 0 0 0.2 0.2 {}
T {5 uA into MCA} 700 690 0 0 0.2 0.2 {}
T {46 kOhm at 5 uA} 740 140 0 0 0.2 0.2 {}
T {cascode gate bias} 740 270 0 0 0.2 0.2 {}
T {folding source, 5 uA} 1060 30 0 0 0.2 0.2 {}
T {as MS1} 1640 30 0 0 0.2 0.2 {}
T {folding cascode, FA about
0.23 V below VDD} 1030 400 0 0 0.2 0.2 {}
T {as MC1} 1620 400 0 0 0.2 0.2 {}
T {output mirror} 1100 790 0 0 0.2 0.2 {}
T {output mirror} 1620 815 0 0 0.2 0.2 {}
T {NMOS pair folded into PMOS
sources, so it keeps 0.6 V of
Vds at inputs 0.25 V below VDD} 1220 270 0 0 0.2 0.2 {}
T {as M1} 1440 510 0 0 0.2 0.2 {}
T {tail, 5 uA} 1120 600 0 0 0.2 0.2 {}
T {0.3 pF to VDD,
which CGP follows} 1780 380 0 0 0.2 0.2 {}
T {wire estimate} 1880 680 0 0 0.2 0.2 {}
