v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS output mirror, XD and Z sides} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 1400 0 {}
C {iopin.sym} -200 700 0 1 {name=p_VSS lab=VSS}
N -200 700 1400 700 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 220 0 1 {name=MP L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 440 0 1 {name=MPC L=0.5 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 600 220 600 190 {}
N 600 190 600 0 {}
N 600 250 600 410 {}
N 600 330 -200 330 {}
C {opin.sym} -200 330 0 1 {name=p_DP lab=DP}
N 600 470 600 540 {}
N 600 540 -200 540 {}
C {iopin.sym} -200 540 0 1 {name=p_XD lab=XD}
N 600 440 500 440 {}
C {lab_pin.sym} 500 440 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 640 440 680 440 {}
C {lab_pin.sym} 680 440 0 1 {name=l2 sig_type=std_logic lab=VCPO}
T {cascode, W = 240 for low Vdsat at 85 C} 280 380 0 0 0.2 0.2 {}
T {320 um2 for matching, W/L 80 for
headroom at 1.62 V, cold and hot} 660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 220 0 0 {name=MZP L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 440 0 0 {name=MZPC L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1000 220 1000 190 {}
N 1000 190 1000 0 {}
N 1000 250 1000 410 {}
N 1000 330 1400 330 {}
C {opin.sym} 1400 330 0 0 {name=p_DZP lab=DZP}
N 1000 470 1000 540 {}
N 1000 540 1400 540 {}
C {iopin.sym} 1400 540 0 0 {name=p_Z lab=Z}
N 1000 440 1100 440 {}
C {lab_pin.sym} 1100 440 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {as MP} 1040 140 0 0 0.2 0.2 {}
T {regulated cascode, W = 80} 1020 490 0 0 0.2 0.2 {}
N 640 220 960 220 {}
C {ipin.sym} -200 600 0 0 {name=p_GP lab=GP}
N -200 600 800 600 {}
N 800 600 800 220 {}
C {ipin.sym} -200 640 0 0 {name=p_CGP lab=CGP}
N -200 640 900 640 {}
N 900 640 900 440 {}
N 900 440 960 440 {}
C {sky130_fd_pr/res_high_po.sym} 220 100 2 0 {name=RCP W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPR L=2 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 220 70 220 0 {}
N 220 130 220 170 {}
C {lab_wire.sym} 220 155 0 0 {name=l4 sig_type=std_logic lab=RCP}
N 240 100 280 100 {}
C {lab_pin.sym} 280 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 220 200 360 200 {}
N 360 200 360 0 {}
C {ipin.sym} -200 260 0 0 {name=p_VCPO lab=VCPO}
N -200 260 220 260 {}
N 220 260 220 230 {}
N 180 200 160 200 {}
N 160 200 160 260 {}
T {VCPO drop, 29 um, DP 0.18
to 0.27 V below VDD} -180 80 0 0 0.2 0.2 {}
T {VCPO diode at L = 2. Its Vth above the
cascode's gives most of VDD - DP, which then
rises with temperature about as the copies'
Vdsat does. A longer resistor alone rose faster
and left the cascode in triode at 1.62 V, 85 C} -180 180 0 0 0.2 0.2 {}
C {capa.sym} 200 390 0 0 {name=CWDP m=1 value=10f}
N 200 360 200 330 {}
N 200 420 200 440 {}
C {lab_pin.sym} 200 440 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 320 490 2 1 {name=CWXD m=1 value=30f}
N 320 520 320 540 {}
N 320 460 320 440 {}
C {lab_pin.sym} 320 440 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 390 0 0 {name=CWDZP m=1 value=10f}
N 1320 360 1320 330 {}
N 1320 420 1320 440 {}
C {lab_pin.sym} 1320 440 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 600 0 0 {name=CWZ m=1 value=30f}
N 1320 570 1320 540 {}
N 1320 630 1320 700 {}
T {wire estimates} 1190 660 0 0 0.2 0.2 {}
