v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulation amplifier of MZNC, PMOS pair into an NMOS folded cascode} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 2000 0 {}
C {iopin.sym} -200 900 0 1 {name=p_VSS lab=VSS}
N -200 900 2000 900 {}
C {ipin.sym} -200 560 0 0 {name=p_INP lab=INP}
C {ipin.sym} -200 600 0 0 {name=p_INN lab=INN}
C {ipin.sym} -200 160 0 0 {name=p_IB lab=IB}
C {opin.sym} 2000 340 0 0 {name=p_OUT lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 100 0 1 {name=MTD L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N -200 160 160 160 {}
N 160 160 160 130 {}
N 160 160 240 160 {}
N 240 160 240 100 {}
N 200 100 240 100 {}
N 240 100 380 100 {}
N 160 100 160 70 {}
N 160 70 160 0 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MBS L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 420 100 420 70 {}
N 420 70 420 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MSD L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 420 800 420 830 {}
N 420 830 420 900 {}
N 420 770 420 740 {}
N 420 740 420 130 {}
N 420 740 360 740 {}
N 360 740 360 800 {}
N 360 800 380 800 {}
C {lab_wire.sym} 420 450 0 0 {name=l1 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 100 0 0 {name=MBC L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 680 100 680 70 {}
N 680 70 680 0 {}
N 640 100 600 100 {}
C {lab_pin.sym} 600 100 0 0 {name=l2 sig_type=std_logic lab=IB}
C {sky130_fd_pr/res_high_po.sym} 680 800 2 0 {name=RCA W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 680 830 680 900 {}
N 680 770 680 690 {}
C {lab_wire.sym} 680 730 0 0 {name=l3 sig_type=std_logic lab=RCA}
N 700 800 740 800 {}
C {lab_pin.sym} 740 800 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 660 0 0 {name=MCA L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 680 660 740 660 {}
C {lab_pin.sym} 740 660 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 680 630 680 600 {}
N 680 600 680 130 {}
N 680 600 620 600 {}
N 620 600 620 660 {}
N 620 660 640 660 {}
C {lab_wire.sym} 680 450 0 0 {name=l6 sig_type=std_logic lab=VCA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 800 0 1 {name=MS1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 800 0 0 {name=MS2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1000 800 1000 830 {}
N 1000 830 1000 900 {}
N 1600 800 1600 830 {}
N 1600 830 1600 900 {}
N 1040 800 1560 800 {}
C {lab_wire.sym} 1300 800 0 0 {name=l7 sig_type=std_logic lab=NB}
N 1000 770 1000 670 {}
N 1000 670 1000 570 {}
C {lab_wire.sym} 1000 720 0 0 {name=l8 sig_type=std_logic lab=FA}
N 1600 770 1600 670 {}
N 1600 670 1600 570 {}
C {lab_wire.sym} 1600 720 0 0 {name=l9 sig_type=std_logic lab=FB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 540 0 0 {name=MC1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1000 540 1060 540 {}
C {lab_pin.sym} 1060 540 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 960 540 920 540 {}
C {lab_pin.sym} 920 540 0 0 {name=l11 sig_type=std_logic lab=VCA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 540 0 1 {name=MC2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1600 540 1540 540 {}
C {lab_pin.sym} 1540 540 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 1640 540 1680 540 {}
C {lab_pin.sym} 1680 540 0 1 {name=l13 sig_type=std_logic lab=VCA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 140 0 1 {name=M7 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 140 0 0 {name=M8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1000 140 1000 110 {}
N 1000 110 1000 0 {}
N 1600 140 1600 110 {}
N 1600 110 1600 0 {}
N 1000 510 1000 220 {}
N 1000 220 1000 170 {}
C {lab_wire.sym} 1000 340 0 0 {name=l14 sig_type=std_logic lab=NA}
N 1000 220 1080 220 {}
N 1080 220 1080 140 {}
N 1040 140 1080 140 {}
N 1080 140 1560 140 {}
N 1600 510 1600 340 {}
N 1600 340 1600 170 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 420 0 0 {name=M1 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 420 0 1 {name=M2 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1200 450 1200 670 {}
N 1200 670 1000 670 {}
N 1400 450 1400 670 {}
N 1400 670 1600 670 {}
N 1160 420 1120 420 {}
C {lab_pin.sym} 1120 420 0 0 {name=l15 sig_type=std_logic lab=INP}
N 1440 420 1480 420 {}
C {lab_pin.sym} 1480 420 0 1 {name=l16 sig_type=std_logic lab=INN}
N 1200 420 1240 420 {}
C {lab_pin.sym} 1240 420 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 1400 420 1360 420 {}
C {lab_pin.sym} 1360 420 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 1200 390 1200 340 {}
N 1200 340 1300 340 {}
N 1300 340 1400 340 {}
N 1400 340 1400 390 {}
C {lab_wire.sym} 1240 340 0 0 {name=l19 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 260 0 0 {name=MT L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1300 290 1300 340 {}
N 1260 260 1220 260 {}
C {lab_pin.sym} 1220 260 0 0 {name=l20 sig_type=std_logic lab=IB}
N 1300 260 1300 230 {}
N 1300 230 1300 200 {}
C {lab_pin.sym} 1300 200 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1600 340 1760 340 {}
N 1760 340 1860 340 {}
N 1860 340 2000 340 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 1 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1760 390 1760 340 {}
N 1760 450 1760 900 {}
C {capa.sym} 1860 400 0 0 {name=CWOUT m=1 value=10f}
N 1860 370 1860 340 {}
N 1860 430 1860 900 {}
T {tail reference, 5 uA} -120 90 0 0 0.2 0.2 {}
T {folding-sink diode, 5 uA} 440 720 0 0 0.2 0.2 {}
T {5 uA into MSD} 440 160 0 0 0.2 0.2 {}
T {5 uA into MCA} 700 160 0 0 0.2 0.2 {}
T {46 kOhm at 5 uA} 740 835 0 0 0.2 0.2 {}
T {cascode gate bias} 740 690 0 0 0.2 0.2 {}
T {folding sink, 5 uA} 1060 840 0 0 0.2 0.2 {}
T {as MS1} 1640 840 0 0 0.2 0.2 {}
T {folding cascode, FA about
0.23 V above VSS} 1030 570 0 0 0.2 0.2 {}
T {as MC1} 1620 570 0 0 0.2 0.2 {}
T {output mirror} 1100 160 0 0 0.2 0.2 {}
T {output mirror} 1620 180 0 0 0.2 0.2 {}
T {PMOS pair folded into NMOS
sinks, so it keeps its Vsd at ff_hot} 1220 570 0 0 0.2 0.2 {}
T {as M1} 1440 370 0 0 0.2 0.2 {}
T {tail, 5 uA} 1120 290 0 0 0.2 0.2 {}
T {0.3 pF to VSS} 1780 500 0 0 0.2 0.2 {}
T {wire estimate} 1880 460 0 0 0.2 0.2 {}
