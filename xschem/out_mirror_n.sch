v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output mirror, XD and Z sides} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 1400 0 {}
C {iopin.sym} -200 700 0 1 {name=p_VSS lab=VSS}
N -200 700 1400 700 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 260 0 1 {name=MNC L=0.5 W=72 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 480 0 1 {name=MN L=5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 600 230 600 160 {}
N 600 160 -200 160 {}
C {iopin.sym} -200 160 0 1 {name=p_XD lab=XD}
N 600 290 600 450 {}
N 600 370 -200 370 {}
C {opin.sym} -200 370 0 1 {name=p_DN lab=DN}
N 600 480 600 510 {}
N 600 510 600 700 {}
N 600 260 500 260 {}
C {lab_pin.sym} 500 260 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 640 260 680 260 {}
C {lab_pin.sym} 680 260 0 1 {name=l2 sig_type=std_logic lab=VCNO}
T {cascode, W = 72 for low Vgs
and Vdsat at V(Z) = 0.6 V} 280 300 0 0 0.2 0.2 {}
T {100 um2, W/L 4, higher overdrive
so copy mismatch stays small} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 260 0 0 {name=MZNC L=0.5 W=72 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 480 0 0 {name=MZN L=5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1000 230 1000 160 {}
N 1000 160 1400 160 {}
C {iopin.sym} 1400 160 0 0 {name=p_Z lab=Z}
N 1000 290 1000 450 {}
N 1000 370 1400 370 {}
C {opin.sym} 1400 370 0 0 {name=p_DZN lab=DZN}
N 1000 480 1000 510 {}
N 1000 510 1000 700 {}
N 1000 260 1100 260 {}
C {lab_pin.sym} 1100 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {regulated cascode, as MNC} 1020 190 0 0 0.2 0.2 {}
T {as MN} 1040 530 0 0 0.2 0.2 {}
N 640 480 960 480 {}
C {ipin.sym} -200 100 0 0 {name=p_GN lab=GN}
N -200 100 800 100 {}
N 800 100 800 480 {}
C {ipin.sym} -200 60 0 0 {name=p_CGN lab=CGN}
N -200 60 900 60 {}
N 900 60 900 260 {}
N 900 260 960 260 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MNB L=8 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {ipin.sym} -200 440 0 0 {name=p_VCNO lab=VCNO}
N -200 440 220 440 {}
N 220 440 220 470 {}
N 180 500 160 500 {}
N 160 500 160 440 {}
N 220 500 220 530 {}
N 220 530 220 700 {}
T {wide-swing bias, 1/40 of the copies'
W/L, so DN tracks Vdsat of MN} -180 560 0 0 0.2 0.2 {}
C {capa.sym} 200 220 0 0 {name=CWXD m=1 value=30f}
N 200 190 200 160 {}
N 200 250 200 270 {}
C {lab_pin.sym} 200 270 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {capa.sym} 420 450 0 0 {name=CWDN m=1 value=10f}
N 420 420 420 370 {}
N 420 480 420 700 {}
C {capa.sym} 1320 220 0 0 {name=CWZ m=1 value=30f}
N 1320 190 1320 160 {}
N 1320 250 1320 270 {}
C {lab_pin.sym} 1320 270 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 450 0 0 {name=CWDZN m=1 value=10f}
N 1320 420 1320 370 {}
N 1320 480 1320 700 {}
T {wire estimates} 1190 640 0 0 0.2 0.2 {}
