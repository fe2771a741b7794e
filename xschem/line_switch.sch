v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line switch between the core's Z copies (ZI) and the line (Z)} -100 -300 0 0 0.4 0.4 {}
C {iopin.sym} -100 -120 0 0 {name=p_VDD lab=VDD}
N -100 -120 -60 -120 {}
C {lab_pin.sym} -60 -120 0 1 {name=lp_VDD sig_type=std_logic lab=VDD}
C {iopin.sym} -100 -80 0 0 {name=p_VSS lab=VSS}
N -100 -80 -60 -80 {}
C {lab_pin.sym} -60 -80 0 1 {name=lp_VSS sig_type=std_logic lab=VSS}
C {iopin.sym} -100 -40 0 0 {name=p_VREF lab=VREF}
N -100 -40 -60 -40 {}
C {lab_pin.sym} -60 -40 0 1 {name=lp_VREF sig_type=std_logic lab=VREF}
C {ipin.sym} -100 0 0 0 {name=p_EN lab=EN}
N -100 0 -60 0 {}
C {lab_pin.sym} -60 0 0 1 {name=lp_EN sig_type=std_logic lab=EN}
C {ipin.sym} -100 40 0 0 {name=p_EN_N lab=EN_N}
N -100 40 -60 40 {}
C {lab_pin.sym} -60 40 0 1 {name=lp_EN_N sig_type=std_logic lab=EN_N}
C {ipin.sym} -100 80 0 0 {name=p_IB lab=IB}
N -100 80 -60 80 {}
C {lab_pin.sym} -60 80 0 1 {name=lp_IB sig_type=std_logic lab=IB}
C {iopin.sym} -100 120 0 0 {name=p_ZI lab=ZI}
N -100 120 -60 120 {}
C {lab_pin.sym} -60 120 0 1 {name=lp_ZI sig_type=std_logic lab=ZI}
C {iopin.sym} -100 160 0 0 {name=p_Z lab=Z}
N -100 160 -60 160 {}
C {lab_pin.sym} -60 160 0 1 {name=lp_Z sig_type=std_logic lab=Z}
C {iopin.sym} -100 200 0 0 {name=p_H lab=H}
N -100 200 -60 200 {}
C {lab_pin.sym} -60 200 0 1 {name=lp_H sig_type=std_logic lab=H}
C {opin.sym} -100 240 0 0 {name=p_HOLD lab=HOLD}
N -100 240 -60 240 {}
C {lab_pin.sym} -60 240 0 1 {name=lp_HOLD sig_type=std_logic lab=HOLD}
C {opin.sym} -100 280 0 0 {name=p_HOLD_N lab=HOLD_N}
N -100 280 -60 280 {}
C {lab_pin.sym} -60 280 0 1 {name=lp_HOLD_N sig_type=std_logic lab=HOLD_N}
C {opin.sym} -100 320 0 0 {name=p_RAMP lab=RAMP}
N -100 320 -60 320 {}
C {lab_pin.sym} -60 320 0 1 {name=lp_RAMP sig_type=std_logic lab=RAMP}
C {ipin.sym} -100 360 0 0 {name=p_RAMP_IN lab=RAMP_IN}
N -100 360 -60 360 {}
C {lab_pin.sym} -60 360 0 1 {name=lp_RAMP_IN sig_type=std_logic lab=RAMP_IN}
T {timer} 160 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MTIMER_D L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 220 -130 220 -150 {}
C {lab_pin.sym} 220 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 220 -70 220 -50 {}
C {lab_pin.sym} 220 -50 0 1 {name=l2 sig_type=std_logic lab=IB}
N 180 -100 150 -100 {}
C {lab_pin.sym} 150 -100 0 0 {name=l3 sig_type=std_logic lab=IB}
N 220 -100 250 -100 {}
C {lab_pin.sym} 250 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {5 uA from the spare sink} 290 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MTIMER L=4 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 220 70 220 50 {}
C {lab_pin.sym} 220 50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 220 130 220 150 {}
C {lab_pin.sym} 220 150 0 1 {name=l6 sig_type=std_logic lab=RAMP}
N 180 100 150 100 {}
C {lab_pin.sym} 150 100 0 0 {name=l7 sig_type=std_logic lab=IB}
N 220 100 250 100 {}
C {lab_pin.sym} 250 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1.3 uA into CTIMER} 290 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CTIMER W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 200 270 200 250 {}
C {lab_pin.sym} 200 250 0 1 {name=l9 sig_type=std_logic lab=RAMP}
N 200 330 200 350 {}
C {lab_pin.sym} 200 350 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {1 pF: the trip follows the old
hold less about 10%} 290 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MRESET L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 220 470 220 450 {}
C {lab_pin.sym} 220 450 0 1 {name=l11 sig_type=std_logic lab=RAMP}
N 220 530 220 550 {}
C {lab_pin.sym} 220 550 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 180 500 150 500 {}
C {lab_pin.sym} 150 500 0 0 {name=l13 sig_type=std_logic lab=EN_N}
N 220 500 250 500 {}
C {lab_pin.sym} 250 500 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {empties CTIMER within
10 ns of PD entry} 290 475 0 0 0.15 0.15 {}
T {Schmitt trigger on the ramp: S falls at the trip} 480 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -100 0 0 {name=MTRIP_P1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 540 -130 540 -150 {}
C {lab_pin.sym} 540 -150 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 540 -70 540 -50 {}
C {lab_pin.sym} 540 -50 0 1 {name=l16 sig_type=std_logic lab=SP}
N 500 -100 470 -100 {}
C {lab_pin.sym} 470 -100 0 0 {name=l17 sig_type=std_logic lab=RAMP_IN}
N 540 -100 570 -100 {}
C {lab_pin.sym} 570 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 100 0 0 {name=MTRIP_P2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 540 70 540 50 {}
C {lab_pin.sym} 540 50 0 1 {name=l19 sig_type=std_logic lab=SP}
N 540 130 540 150 {}
C {lab_pin.sym} 540 150 0 1 {name=l20 sig_type=std_logic lab=S}
N 500 100 470 100 {}
C {lab_pin.sym} 470 100 0 0 {name=l21 sig_type=std_logic lab=RAMP_IN}
N 540 100 570 100 {}
C {lab_pin.sym} 570 100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MTRIP_N2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 540 270 540 250 {}
C {lab_pin.sym} 540 250 0 1 {name=l23 sig_type=std_logic lab=S}
N 540 330 540 350 {}
C {lab_pin.sym} 540 350 0 1 {name=l24 sig_type=std_logic lab=SN}
N 500 300 470 300 {}
C {lab_pin.sym} 470 300 0 0 {name=l25 sig_type=std_logic lab=RAMP_IN}
N 540 300 570 300 {}
C {lab_pin.sym} 570 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MTRIP_N1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 540 470 540 450 {}
C {lab_pin.sym} 540 450 0 1 {name=l27 sig_type=std_logic lab=SN}
N 540 530 540 550 {}
C {lab_pin.sym} 540 550 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 500 500 470 500 {}
C {lab_pin.sym} 470 500 0 0 {name=l29 sig_type=std_logic lab=RAMP_IN}
N 540 500 570 500 {}
C {lab_pin.sym} 570 500 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MTRIP_PF L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 540 670 540 650 {}
C {lab_pin.sym} 540 650 0 1 {name=l31 sig_type=std_logic lab=SP}
N 540 730 540 750 {}
C {lab_pin.sym} 540 750 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 500 700 470 700 {}
C {lab_pin.sym} 470 700 0 0 {name=l33 sig_type=std_logic lab=S}
N 540 700 570 700 {}
C {lab_pin.sym} 570 700 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {std-Vt, off in power-down} 610 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MTRIP_NF L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 540 870 540 850 {}
C {lab_pin.sym} 540 850 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 540 930 540 950 {}
C {lab_pin.sym} 540 950 0 1 {name=l36 sig_type=std_logic lab=SN}
N 500 900 470 900 {}
C {lab_pin.sym} 470 900 0 0 {name=l37 sig_type=std_logic lab=S}
N 540 900 570 900 {}
C {lab_pin.sym} 570 900 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {early detector on the ramp: P rises once H is up} 800 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MEARLY_P L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 860 -130 860 -150 {}
C {lab_pin.sym} 860 -150 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 860 -70 860 -50 {}
C {lab_pin.sym} 860 -50 0 1 {name=l40 sig_type=std_logic lab=PE_N}
N 820 -100 790 -100 {}
C {lab_pin.sym} 790 -100 0 0 {name=l41 sig_type=std_logic lab=RAMP_IN}
N 860 -100 890 -100 {}
C {lab_pin.sym} 890 -100 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {weak pull-up: P trips near
0.6 V, after H has settled} 930 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MEARLY_N L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 860 70 860 50 {}
C {lab_pin.sym} 860 50 0 1 {name=l43 sig_type=std_logic lab=PE_N}
N 860 130 860 150 {}
C {lab_pin.sym} 860 150 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 820 100 790 100 {}
C {lab_pin.sym} 790 100 0 0 {name=l45 sig_type=std_logic lab=RAMP_IN}
N 860 100 890 100 {}
C {lab_pin.sym} 890 100 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {strong pull-down} 930 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MINVP_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 860 270 860 250 {}
C {lab_pin.sym} 860 250 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 860 330 860 350 {}
C {lab_pin.sym} 860 350 0 1 {name=l48 sig_type=std_logic lab=P}
N 820 300 790 300 {}
C {lab_pin.sym} 790 300 0 0 {name=l49 sig_type=std_logic lab=PE_N}
N 860 300 890 300 {}
C {lab_pin.sym} 890 300 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MINVP_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 860 470 860 450 {}
C {lab_pin.sym} 860 450 0 1 {name=l51 sig_type=std_logic lab=P}
N 860 530 860 550 {}
C {lab_pin.sym} 860 550 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 820 500 790 500 {}
C {lab_pin.sym} 790 500 0 0 {name=l53 sig_type=std_logic lab=PE_N}
N 860 500 890 500 {}
C {lab_pin.sym} 890 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {trip chain} 1120 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -100 0 0 {name=MINV1_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 -130 1180 -150 {}
C {lab_pin.sym} 1180 -150 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 1180 -70 1180 -50 {}
C {lab_pin.sym} 1180 -50 0 1 {name=l56 sig_type=std_logic lab=A}
N 1140 -100 1110 -100 {}
C {lab_pin.sym} 1110 -100 0 0 {name=l57 sig_type=std_logic lab=S}
N 1180 -100 1210 -100 {}
C {lab_pin.sym} 1210 -100 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MINV1_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 70 1180 50 {}
C {lab_pin.sym} 1180 50 0 1 {name=l59 sig_type=std_logic lab=A}
N 1180 130 1180 150 {}
C {lab_pin.sym} 1180 150 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1140 100 1110 100 {}
C {lab_pin.sym} 1110 100 0 0 {name=l61 sig_type=std_logic lab=S}
N 1180 100 1210 100 {}
C {lab_pin.sym} 1210 100 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=MINV2_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 270 1180 250 {}
C {lab_pin.sym} 1180 250 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1180 330 1180 350 {}
C {lab_pin.sym} 1180 350 0 1 {name=l64 sig_type=std_logic lab=A_N}
N 1140 300 1110 300 {}
C {lab_pin.sym} 1110 300 0 0 {name=l65 sig_type=std_logic lab=A}
N 1180 300 1210 300 {}
C {lab_pin.sym} 1210 300 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 500 0 0 {name=MINV2_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 470 1180 450 {}
C {lab_pin.sym} 1180 450 0 1 {name=l67 sig_type=std_logic lab=A_N}
N 1180 530 1180 550 {}
C {lab_pin.sym} 1180 550 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 1140 500 1110 500 {}
C {lab_pin.sym} 1110 500 0 0 {name=l69 sig_type=std_logic lab=A}
N 1180 500 1210 500 {}
C {lab_pin.sym} 1210 500 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 700 0 0 {name=MINV3_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1180 670 1180 650 {}
C {lab_pin.sym} 1180 650 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 1180 730 1180 750 {}
C {lab_pin.sym} 1180 750 0 1 {name=l72 sig_type=std_logic lab=A2}
N 1140 700 1110 700 {}
C {lab_pin.sym} 1110 700 0 0 {name=l73 sig_type=std_logic lab=A_N}
N 1180 700 1210 700 {}
C {lab_pin.sym} 1210 700 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 900 0 0 {name=MINV3_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 870 1180 850 {}
C {lab_pin.sym} 1180 850 0 1 {name=l75 sig_type=std_logic lab=A2}
N 1180 930 1180 950 {}
C {lab_pin.sym} 1180 950 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 1140 900 1110 900 {}
C {lab_pin.sym} 1110 900 0 0 {name=l77 sig_type=std_logic lab=A_N}
N 1180 900 1210 900 {}
C {lab_pin.sym} 1210 900 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {park: lvt PMOS to VREF, on until P} 1440 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -100 0 0 {name=MPARK L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1500 -130 1500 -150 {}
C {lab_pin.sym} 1500 -150 0 1 {name=l79 sig_type=std_logic lab=VREF}
N 1500 -70 1500 -50 {}
C {lab_pin.sym} 1500 -50 0 1 {name=l80 sig_type=std_logic lab=ZI}
N 1460 -100 1430 -100 {}
C {lab_pin.sym} 1430 -100 0 0 {name=l81 sig_type=std_logic lab=P}
N 1500 -100 1530 -100 {}
C {lab_pin.sym} 1530 -100 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {lvt park: carries the copies start-up
current to VREF until P, 40 mV at 27 uA} 1570 -125 0 0 0.15 0.15 {}
T {trip chain, second half} 1760 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MINV4_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 1820 -130 1820 -150 {}
C {lab_pin.sym} 1820 -150 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1820 -70 1820 -50 {}
C {lab_pin.sym} 1820 -50 0 1 {name=l84 sig_type=std_logic lab=A2_N}
N 1780 -100 1750 -100 {}
C {lab_pin.sym} 1750 -100 0 0 {name=l85 sig_type=std_logic lab=A2}
N 1820 -100 1850 -100 {}
C {lab_pin.sym} 1850 -100 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MINV4_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1820 70 1820 50 {}
C {lab_pin.sym} 1820 50 0 1 {name=l87 sig_type=std_logic lab=A2_N}
N 1820 130 1820 150 {}
C {lab_pin.sym} 1820 150 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 1780 100 1750 100 {}
C {lab_pin.sym} 1750 100 0 0 {name=l89 sig_type=std_logic lab=A2}
N 1820 100 1850 100 {}
C {lab_pin.sym} 1850 100 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {clamp control: P and not A2 and EN, slow to open} 2080 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -100 0 0 {name=MCL_PS L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2140 -130 2140 -150 {}
C {lab_pin.sym} 2140 -150 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 2140 -70 2140 -50 {}
C {lab_pin.sym} 2140 -50 0 1 {name=l92 sig_type=std_logic lab=CLS}
N 2100 -100 2070 -100 {}
C {lab_pin.sym} 2070 -100 0 0 {name=l93 sig_type=std_logic lab=IB}
N 2140 -100 2170 -100 {}
C {lab_pin.sym} 2170 -100 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {2 uA: the clamp opens in about
30 ns, so its charge goes to H} 2210 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 100 0 0 {name=MCL_P1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2140 70 2140 50 {}
C {lab_pin.sym} 2140 50 0 1 {name=l95 sig_type=std_logic lab=CLS}
N 2140 130 2140 150 {}
C {lab_pin.sym} 2140 150 0 1 {name=l96 sig_type=std_logic lab=CL_N}
N 2100 100 2070 100 {}
C {lab_pin.sym} 2070 100 0 0 {name=l97 sig_type=std_logic lab=P}
N 2140 100 2170 100 {}
C {lab_pin.sym} 2170 100 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 300 0 0 {name=MCL_P2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2140 270 2140 250 {}
C {lab_pin.sym} 2140 250 0 1 {name=l99 sig_type=std_logic lab=CLS}
N 2140 330 2140 350 {}
C {lab_pin.sym} 2140 350 0 1 {name=l100 sig_type=std_logic lab=CL_N}
N 2100 300 2070 300 {}
C {lab_pin.sym} 2070 300 0 0 {name=l101 sig_type=std_logic lab=A2_N}
N 2140 300 2170 300 {}
C {lab_pin.sym} 2170 300 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 500 0 0 {name=MCL_P3 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2140 470 2140 450 {}
C {lab_pin.sym} 2140 450 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 2140 530 2140 550 {}
C {lab_pin.sym} 2140 550 0 1 {name=l104 sig_type=std_logic lab=CL_N}
N 2100 500 2070 500 {}
C {lab_pin.sym} 2070 500 0 0 {name=l105 sig_type=std_logic lab=EN}
N 2140 500 2170 500 {}
C {lab_pin.sym} 2170 500 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 700 0 0 {name=MCL_N1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2140 670 2140 650 {}
C {lab_pin.sym} 2140 650 0 1 {name=l107 sig_type=std_logic lab=CL_N}
N 2140 730 2140 750 {}
C {lab_pin.sym} 2140 750 0 1 {name=l108 sig_type=std_logic lab=CLA}
N 2100 700 2070 700 {}
C {lab_pin.sym} 2070 700 0 0 {name=l109 sig_type=std_logic lab=P}
N 2140 700 2170 700 {}
C {lab_pin.sym} 2170 700 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 900 0 0 {name=MCL_N2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2140 870 2140 850 {}
C {lab_pin.sym} 2140 850 0 1 {name=l111 sig_type=std_logic lab=CLA}
N 2140 930 2140 950 {}
C {lab_pin.sym} 2140 950 0 1 {name=l112 sig_type=std_logic lab=CLB}
N 2100 900 2070 900 {}
C {lab_pin.sym} 2070 900 0 0 {name=l113 sig_type=std_logic lab=A2_N}
N 2140 900 2170 900 {}
C {lab_pin.sym} 2170 900 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -100 0 0 {name=MCL_N3 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 -130 2460 -150 {}
C {lab_pin.sym} 2460 -150 0 1 {name=l115 sig_type=std_logic lab=CLB}
N 2460 -70 2460 -50 {}
C {lab_pin.sym} 2460 -50 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 2420 -100 2390 -100 {}
C {lab_pin.sym} 2390 -100 0 0 {name=l117 sig_type=std_logic lab=EN}
N 2460 -100 2490 -100 {}
C {lab_pin.sym} 2490 -100 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 100 0 0 {name=MINVC_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2460 70 2460 50 {}
C {lab_pin.sym} 2460 50 0 1 {name=l119 sig_type=std_logic lab=VDD}
N 2460 130 2460 150 {}
C {lab_pin.sym} 2460 150 0 1 {name=l120 sig_type=std_logic lab=CL}
N 2420 100 2390 100 {}
C {lab_pin.sym} 2390 100 0 0 {name=l121 sig_type=std_logic lab=CL_N}
N 2460 100 2490 100 {}
C {lab_pin.sym} 2490 100 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=MINVC_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 270 2460 250 {}
C {lab_pin.sym} 2460 250 0 1 {name=l123 sig_type=std_logic lab=CL}
N 2460 330 2460 350 {}
C {lab_pin.sym} 2460 350 0 1 {name=l124 sig_type=std_logic lab=CLD}
N 2420 300 2390 300 {}
C {lab_pin.sym} 2390 300 0 0 {name=l125 sig_type=std_logic lab=CL_N}
N 2460 300 2490 300 {}
C {lab_pin.sym} 2490 300 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 500 0 0 {name=MINVC_NS L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 470 2460 450 {}
C {lab_pin.sym} 2460 450 0 1 {name=l127 sig_type=std_logic lab=CLD}
N 2460 530 2460 550 {}
C {lab_pin.sym} 2460 550 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 2420 500 2390 500 {}
C {lab_pin.sym} 2390 500 0 0 {name=l129 sig_type=std_logic lab=NBIAS}
N 2460 500 2490 500 {}
C {lab_pin.sym} 2490 500 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {same for the NMOS gate} 2530 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 700 0 0 {name=MINVC_NP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 670 2460 650 {}
C {lab_pin.sym} 2460 650 0 1 {name=l131 sig_type=std_logic lab=CL}
N 2460 730 2460 750 {}
C {lab_pin.sym} 2460 750 0 1 {name=l132 sig_type=std_logic lab=VSS}
N 2420 700 2390 700 {}
C {lab_pin.sym} 2390 700 0 0 {name=l133 sig_type=std_logic lab=EN_N}
N 2460 700 2490 700 {}
C {lab_pin.sym} 2490 700 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {holds CL low in power-down} 2530 675 0 0 0.15 0.15 {}
T {clamp, matched to the series gate} 2720 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -100 0 0 {name=MCLAMP_P L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2780 -130 2780 -150 {}
C {lab_pin.sym} 2780 -150 0 1 {name=l135 sig_type=std_logic lab=H}
N 2780 -70 2780 -50 {}
C {lab_pin.sym} 2780 -50 0 1 {name=l136 sig_type=std_logic lab=ZI}
N 2740 -100 2710 -100 {}
C {lab_pin.sym} 2710 -100 0 0 {name=l137 sig_type=std_logic lab=CL_N}
N 2780 -100 2810 -100 {}
C {lab_pin.sym} 2810 -100 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {matched to MSERIES_P} 2850 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 100 0 0 {name=MCLAMP_N L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2780 70 2780 50 {}
C {lab_pin.sym} 2780 50 0 1 {name=l139 sig_type=std_logic lab=ZI}
N 2780 130 2780 150 {}
C {lab_pin.sym} 2780 150 0 1 {name=l140 sig_type=std_logic lab=H}
N 2740 100 2710 100 {}
C {lab_pin.sym} 2710 100 0 0 {name=l141 sig_type=std_logic lab=CL}
N 2780 100 2810 100 {}
C {lab_pin.sym} 2810 100 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {matched to MSERIES_N} 2850 75 0 0 0.15 0.15 {}
T {soft series path: A and EN} 3040 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -100 0 0 {name=MWS_P1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 3100 -130 3100 -150 {}
C {lab_pin.sym} 3100 -150 0 1 {name=l143 sig_type=std_logic lab=VDD}
N 3100 -70 3100 -50 {}
C {lab_pin.sym} 3100 -50 0 1 {name=l144 sig_type=std_logic lab=WS_N}
N 3060 -100 3030 -100 {}
C {lab_pin.sym} 3030 -100 0 0 {name=l145 sig_type=std_logic lab=A}
N 3100 -100 3130 -100 {}
C {lab_pin.sym} 3130 -100 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3080 100 0 0 {name=MWS_P2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 3100 70 3100 50 {}
C {lab_pin.sym} 3100 50 0 1 {name=l147 sig_type=std_logic lab=VDD}
N 3100 130 3100 150 {}
C {lab_pin.sym} 3100 150 0 1 {name=l148 sig_type=std_logic lab=WS_N}
N 3060 100 3030 100 {}
C {lab_pin.sym} 3030 100 0 0 {name=l149 sig_type=std_logic lab=EN}
N 3100 100 3130 100 {}
C {lab_pin.sym} 3130 100 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3080 300 0 0 {name=MWS_N1 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 3100 270 3100 250 {}
C {lab_pin.sym} 3100 250 0 1 {name=l151 sig_type=std_logic lab=WS_N}
N 3100 330 3100 350 {}
C {lab_pin.sym} 3100 350 0 1 {name=l152 sig_type=std_logic lab=WSA}
N 3060 300 3030 300 {}
C {lab_pin.sym} 3030 300 0 0 {name=l153 sig_type=std_logic lab=A}
N 3100 300 3130 300 {}
C {lab_pin.sym} 3130 300 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {L = 4: the soft path closes in
a few ns, so it injects little} 3170 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 500 0 0 {name=MWS_N2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 3100 470 3100 450 {}
C {lab_pin.sym} 3100 450 0 1 {name=l155 sig_type=std_logic lab=WSA}
N 3100 530 3100 550 {}
C {lab_pin.sym} 3100 550 0 1 {name=l156 sig_type=std_logic lab=VSS}
N 3060 500 3030 500 {}
C {lab_pin.sym} 3030 500 0 0 {name=l157 sig_type=std_logic lab=EN}
N 3100 500 3130 500 {}
C {lab_pin.sym} 3130 500 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3080 700 0 0 {name=MINVW_P L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 3100 670 3100 650 {}
C {lab_pin.sym} 3100 650 0 1 {name=l159 sig_type=std_logic lab=VDD}
N 3100 730 3100 750 {}
C {lab_pin.sym} 3100 750 0 1 {name=l160 sig_type=std_logic lab=WS}
N 3060 700 3030 700 {}
C {lab_pin.sym} 3030 700 0 0 {name=l161 sig_type=std_logic lab=WS_N}
N 3100 700 3130 700 {}
C {lab_pin.sym} 3130 700 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {L = 4, as MWS_N1} 3170 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 900 0 0 {name=MINVW_N L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 3100 870 3100 850 {}
C {lab_pin.sym} 3100 850 0 1 {name=l163 sig_type=std_logic lab=WS}
N 3100 930 3100 950 {}
C {lab_pin.sym} 3100 950 0 1 {name=l164 sig_type=std_logic lab=VSS}
N 3060 900 3030 900 {}
C {lab_pin.sym} 3030 900 0 0 {name=l165 sig_type=std_logic lab=WS_N}
N 3100 900 3130 900 {}
C {lab_pin.sym} 3130 900 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -100 0 0 {name=MSOFT_P L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 3420 -130 3420 -150 {}
C {lab_pin.sym} 3420 -150 0 1 {name=l167 sig_type=std_logic lab=ZI}
N 3420 -70 3420 -50 {}
C {lab_pin.sym} 3420 -50 0 1 {name=l168 sig_type=std_logic lab=ZW}
N 3380 -100 3350 -100 {}
C {lab_pin.sym} 3350 -100 0 0 {name=l169 sig_type=std_logic lab=WS_N}
N 3420 -100 3450 -100 {}
C {lab_pin.sym} 3450 -100 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {small gate, small injection} 3490 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 100 0 0 {name=MSOFT_N L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 3420 70 3420 50 {}
C {lab_pin.sym} 3420 50 0 1 {name=l171 sig_type=std_logic lab=ZW}
N 3420 130 3420 150 {}
C {lab_pin.sym} 3420 150 0 1 {name=l172 sig_type=std_logic lab=ZI}
N 3380 100 3350 100 {}
C {lab_pin.sym} 3350 100 0 0 {name=l173 sig_type=std_logic lab=WS}
N 3420 100 3450 100 {}
C {lab_pin.sym} 3450 100 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 300 0 0 {name=RSOFT L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3400 270 3400 250 {}
C {lab_pin.sym} 3400 250 0 1 {name=l175 sig_type=std_logic lab=ZW}
N 3400 330 3400 350 {}
C {lab_pin.sym} 3400 350 0 1 {name=l176 sig_type=std_logic lab=Z}
N 3380 300 3350 300 {}
C {lab_pin.sym} 3350 300 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {about 3.5 kohm, 4 to 6 kohm with
the gate: the clamp and this path
in series never fall below it} 3490 275 0 0 0.15 0.15 {}
T {delay A to B} 3680 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -100 0 0 {name=MDA_S L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 3740 -130 3740 -150 {}
C {lab_pin.sym} 3740 -150 0 1 {name=l178 sig_type=std_logic lab=VDD}
N 3740 -70 3740 -50 {}
C {lab_pin.sym} 3740 -50 0 1 {name=l179 sig_type=std_logic lab=DAS}
N 3700 -100 3670 -100 {}
C {lab_pin.sym} 3670 -100 0 0 {name=l180 sig_type=std_logic lab=IB}
N 3740 -100 3770 -100 {}
C {lab_pin.sym} 3770 -100 0 1 {name=l181 sig_type=std_logic lab=VDD}
T {1 uA into CDA: about 40 ns
from A to B at tt} 3810 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 100 0 0 {name=MDA_W L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 3740 70 3740 50 {}
C {lab_pin.sym} 3740 50 0 1 {name=l182 sig_type=std_logic lab=DAS}
N 3740 130 3740 150 {}
C {lab_pin.sym} 3740 150 0 1 {name=l183 sig_type=std_logic lab=DA}
N 3700 100 3670 100 {}
C {lab_pin.sym} 3670 100 0 0 {name=l184 sig_type=std_logic lab=A_N}
N 3740 100 3770 100 {}
C {lab_pin.sym} 3770 100 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3720 300 0 0 {name=MDA_R L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 3740 270 3740 250 {}
C {lab_pin.sym} 3740 250 0 1 {name=l186 sig_type=std_logic lab=DA}
N 3740 330 3740 350 {}
C {lab_pin.sym} 3740 350 0 1 {name=l187 sig_type=std_logic lab=VSS}
N 3700 300 3670 300 {}
C {lab_pin.sym} 3670 300 0 0 {name=l188 sig_type=std_logic lab=A_N}
N 3740 300 3770 300 {}
C {lab_pin.sym} 3770 300 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 500 0 0 {name=CDA W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3720 470 3720 450 {}
C {lab_pin.sym} 3720 450 0 1 {name=l190 sig_type=std_logic lab=DA}
N 3720 530 3720 550 {}
C {lab_pin.sym} 3720 550 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {50 fF} 3810 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 700 0 0 {name=MINVDA_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 3740 670 3740 650 {}
C {lab_pin.sym} 3740 650 0 1 {name=l192 sig_type=std_logic lab=VDD}
N 3740 730 3740 750 {}
C {lab_pin.sym} 3740 750 0 1 {name=l193 sig_type=std_logic lab=B_N}
N 3700 700 3670 700 {}
C {lab_pin.sym} 3670 700 0 0 {name=l194 sig_type=std_logic lab=DA}
N 3740 700 3770 700 {}
C {lab_pin.sym} 3770 700 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3720 900 0 0 {name=MINVDA_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 3740 870 3740 850 {}
C {lab_pin.sym} 3740 850 0 1 {name=l196 sig_type=std_logic lab=B_N}
N 3740 930 3740 950 {}
C {lab_pin.sym} 3740 950 0 1 {name=l197 sig_type=std_logic lab=VSS}
N 3700 900 3670 900 {}
C {lab_pin.sym} 3670 900 0 0 {name=l198 sig_type=std_logic lab=DA}
N 3740 900 3770 900 {}
C {lab_pin.sym} 3770 900 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4040 -100 0 0 {name=MINVB_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4060 -130 4060 -150 {}
C {lab_pin.sym} 4060 -150 0 1 {name=l200 sig_type=std_logic lab=VDD}
N 4060 -70 4060 -50 {}
C {lab_pin.sym} 4060 -50 0 1 {name=l201 sig_type=std_logic lab=B}
N 4020 -100 3990 -100 {}
C {lab_pin.sym} 3990 -100 0 0 {name=l202 sig_type=std_logic lab=B_N}
N 4060 -100 4090 -100 {}
C {lab_pin.sym} 4090 -100 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4040 100 0 0 {name=MINVB_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4060 70 4060 50 {}
C {lab_pin.sym} 4060 50 0 1 {name=l204 sig_type=std_logic lab=B}
N 4060 130 4060 150 {}
C {lab_pin.sym} 4060 150 0 1 {name=l205 sig_type=std_logic lab=VSS}
N 4020 100 3990 100 {}
C {lab_pin.sym} 3990 100 0 0 {name=l206 sig_type=std_logic lab=B_N}
N 4060 100 4090 100 {}
C {lab_pin.sym} 4090 100 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {NMOS bias for the slow edges} 4320 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 -100 0 0 {name=MNB_S L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 4380 -130 4380 -150 {}
C {lab_pin.sym} 4380 -150 0 1 {name=l208 sig_type=std_logic lab=VDD}
N 4380 -70 4380 -50 {}
C {lab_pin.sym} 4380 -50 0 1 {name=l209 sig_type=std_logic lab=NBIAS}
N 4340 -100 4310 -100 {}
C {lab_pin.sym} 4310 -100 0 0 {name=l210 sig_type=std_logic lab=IB}
N 4380 -100 4410 -100 {}
C {lab_pin.sym} 4410 -100 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4360 100 0 0 {name=MNB_D L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4380 70 4380 50 {}
C {lab_pin.sym} 4380 50 0 1 {name=l212 sig_type=std_logic lab=NBIAS}
N 4380 130 4380 150 {}
C {lab_pin.sym} 4380 150 0 1 {name=l213 sig_type=std_logic lab=VSS}
N 4340 100 4310 100 {}
C {lab_pin.sym} 4310 100 0 0 {name=l214 sig_type=std_logic lab=NBIAS}
N 4380 100 4410 100 {}
C {lab_pin.sym} 4410 100 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {NMOS bias for the slow edges} 4450 75 0 0 0.15 0.15 {}
T {series gate: B and EN, slow to close, fast to open} 4640 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 -100 0 0 {name=MSS_P1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4700 -130 4700 -150 {}
C {lab_pin.sym} 4700 -150 0 1 {name=l216 sig_type=std_logic lab=VDD}
N 4700 -70 4700 -50 {}
C {lab_pin.sym} 4700 -50 0 1 {name=l217 sig_type=std_logic lab=SS_N}
N 4660 -100 4630 -100 {}
C {lab_pin.sym} 4630 -100 0 0 {name=l218 sig_type=std_logic lab=B}
N 4700 -100 4730 -100 {}
C {lab_pin.sym} 4730 -100 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4680 100 0 0 {name=MSS_P2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 4700 70 4700 50 {}
C {lab_pin.sym} 4700 50 0 1 {name=l220 sig_type=std_logic lab=VDD}
N 4700 130 4700 150 {}
C {lab_pin.sym} 4700 150 0 1 {name=l221 sig_type=std_logic lab=SS_N}
N 4660 100 4630 100 {}
C {lab_pin.sym} 4630 100 0 0 {name=l222 sig_type=std_logic lab=EN}
N 4700 100 4730 100 {}
C {lab_pin.sym} 4730 100 0 1 {name=l223 sig_type=std_logic lab=VDD}
T {opens the series gate straight
from EN, over about 1 ns} 4770 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 300 0 0 {name=MSS_N1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4700 270 4700 250 {}
C {lab_pin.sym} 4700 250 0 1 {name=l224 sig_type=std_logic lab=SS_N}
N 4700 330 4700 350 {}
C {lab_pin.sym} 4700 350 0 1 {name=l225 sig_type=std_logic lab=SSA}
N 4660 300 4630 300 {}
C {lab_pin.sym} 4630 300 0 0 {name=l226 sig_type=std_logic lab=B}
N 4700 300 4730 300 {}
C {lab_pin.sym} 4730 300 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4680 500 0 0 {name=MSS_N2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4700 470 4700 450 {}
C {lab_pin.sym} 4700 450 0 1 {name=l228 sig_type=std_logic lab=SSA}
N 4700 530 4700 550 {}
C {lab_pin.sym} 4700 550 0 1 {name=l229 sig_type=std_logic lab=SSB}
N 4660 500 4630 500 {}
C {lab_pin.sym} 4630 500 0 0 {name=l230 sig_type=std_logic lab=EN}
N 4700 500 4730 500 {}
C {lab_pin.sym} 4730 500 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4680 700 0 0 {name=MSS_NS L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 4700 670 4700 650 {}
C {lab_pin.sym} 4700 650 0 1 {name=l232 sig_type=std_logic lab=SSB}
N 4700 730 4700 750 {}
C {lab_pin.sym} 4700 750 0 1 {name=l233 sig_type=std_logic lab=VSS}
N 4660 700 4630 700 {}
C {lab_pin.sym} 4630 700 0 0 {name=l234 sig_type=std_logic lab=NBIAS}
N 4700 700 4730 700 {}
C {lab_pin.sym} 4730 700 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {about 0.2 uA: the series gate
closes over about 100 ns} 4770 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 900 0 0 {name=MINVS_PS L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 4700 870 4700 850 {}
C {lab_pin.sym} 4700 850 0 1 {name=l236 sig_type=std_logic lab=VDD}
N 4700 930 4700 950 {}
C {lab_pin.sym} 4700 950 0 1 {name=l237 sig_type=std_logic lab=SSC}
N 4660 900 4630 900 {}
C {lab_pin.sym} 4630 900 0 0 {name=l238 sig_type=std_logic lab=IB}
N 4700 900 4730 900 {}
C {lab_pin.sym} 4730 900 0 1 {name=l239 sig_type=std_logic lab=VDD}
T {same for the NMOS gate} 4770 875 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -100 0 0 {name=MINVS_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 5020 -130 5020 -150 {}
C {lab_pin.sym} 5020 -150 0 1 {name=l240 sig_type=std_logic lab=SSC}
N 5020 -70 5020 -50 {}
C {lab_pin.sym} 5020 -50 0 1 {name=l241 sig_type=std_logic lab=SS}
N 4980 -100 4950 -100 {}
C {lab_pin.sym} 4950 -100 0 0 {name=l242 sig_type=std_logic lab=SS_N}
N 5020 -100 5050 -100 {}
C {lab_pin.sym} 5050 -100 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5000 100 0 0 {name=MINVS_N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 5020 70 5020 50 {}
C {lab_pin.sym} 5020 50 0 1 {name=l244 sig_type=std_logic lab=SS}
N 5020 130 5020 150 {}
C {lab_pin.sym} 5020 150 0 1 {name=l245 sig_type=std_logic lab=VSS}
N 4980 100 4950 100 {}
C {lab_pin.sym} 4950 100 0 0 {name=l246 sig_type=std_logic lab=SS_N}
N 5020 100 5050 100 {}
C {lab_pin.sym} 5050 100 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {opens the NMOS gate from EN} 5090 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 300 0 0 {name=MSERIES_P L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 5020 270 5020 250 {}
C {lab_pin.sym} 5020 250 0 1 {name=l248 sig_type=std_logic lab=Z}
N 5020 330 5020 350 {}
C {lab_pin.sym} 5020 350 0 1 {name=l249 sig_type=std_logic lab=ZI}
N 4980 300 4950 300 {}
C {lab_pin.sym} 4950 300 0 0 {name=l250 sig_type=std_logic lab=SS_N}
N 5020 300 5050 300 {}
C {lab_pin.sym} 5050 300 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {lvt, 10 mV at 27 uA with
V(Z) = 1.2 V at ss_cold} 5090 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 500 0 0 {name=MSERIES_N L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 5020 470 5020 450 {}
C {lab_pin.sym} 5020 450 0 1 {name=l252 sig_type=std_logic lab=ZI}
N 5020 530 5020 550 {}
C {lab_pin.sym} 5020 550 0 1 {name=l253 sig_type=std_logic lab=Z}
N 4980 500 4950 500 {}
C {lab_pin.sym} 4950 500 0 0 {name=l254 sig_type=std_logic lab=SS}
N 5020 500 5050 500 {}
C {lab_pin.sym} 5050 500 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {lvt, 8 mV at 27 uA with
V(Z) = 0.6 V} 5090 475 0 0 0.15 0.15 {}
T {HOLD = EN and not B} 5280 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -100 0 0 {name=MH_P1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 5340 -130 5340 -150 {}
C {lab_pin.sym} 5340 -150 0 1 {name=l256 sig_type=std_logic lab=VDD}
N 5340 -70 5340 -50 {}
C {lab_pin.sym} 5340 -50 0 1 {name=l257 sig_type=std_logic lab=HOLD_N}
N 5300 -100 5270 -100 {}
C {lab_pin.sym} 5270 -100 0 0 {name=l258 sig_type=std_logic lab=EN}
N 5340 -100 5370 -100 {}
C {lab_pin.sym} 5370 -100 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5320 100 0 0 {name=MH_P2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 5340 70 5340 50 {}
C {lab_pin.sym} 5340 50 0 1 {name=l260 sig_type=std_logic lab=VDD}
N 5340 130 5340 150 {}
C {lab_pin.sym} 5340 150 0 1 {name=l261 sig_type=std_logic lab=HOLD_N}
N 5300 100 5270 100 {}
C {lab_pin.sym} 5270 100 0 0 {name=l262 sig_type=std_logic lab=B_N}
N 5340 100 5370 100 {}
C {lab_pin.sym} 5370 100 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5320 300 0 0 {name=MH_N1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 5340 270 5340 250 {}
C {lab_pin.sym} 5340 250 0 1 {name=l264 sig_type=std_logic lab=HOLD_N}
N 5340 330 5340 350 {}
C {lab_pin.sym} 5340 350 0 1 {name=l265 sig_type=std_logic lab=HA}
N 5300 300 5270 300 {}
C {lab_pin.sym} 5270 300 0 0 {name=l266 sig_type=std_logic lab=EN}
N 5340 300 5370 300 {}
C {lab_pin.sym} 5370 300 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5320 500 0 0 {name=MH_N2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 5340 470 5340 450 {}
C {lab_pin.sym} 5340 450 0 1 {name=l268 sig_type=std_logic lab=HA}
N 5340 530 5340 550 {}
C {lab_pin.sym} 5340 550 0 1 {name=l269 sig_type=std_logic lab=VSS}
N 5300 500 5270 500 {}
C {lab_pin.sym} 5270 500 0 0 {name=l270 sig_type=std_logic lab=B_N}
N 5340 500 5370 500 {}
C {lab_pin.sym} 5370 500 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5320 700 0 0 {name=MINVH_P L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 5340 670 5340 650 {}
C {lab_pin.sym} 5340 650 0 1 {name=l272 sig_type=std_logic lab=VDD}
N 5340 730 5340 750 {}
C {lab_pin.sym} 5340 750 0 1 {name=l273 sig_type=std_logic lab=HOLD}
N 5300 700 5270 700 {}
C {lab_pin.sym} 5270 700 0 0 {name=l274 sig_type=std_logic lab=HOLD_N}
N 5340 700 5370 700 {}
C {lab_pin.sym} 5370 700 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5320 900 0 0 {name=MINVH_N L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 5340 870 5340 850 {}
C {lab_pin.sym} 5340 850 0 1 {name=l276 sig_type=std_logic lab=HOLD}
N 5340 930 5340 950 {}
C {lab_pin.sym} 5340 950 0 1 {name=l277 sig_type=std_logic lab=VSS}
N 5300 900 5270 900 {}
C {lab_pin.sym} 5270 900 0 0 {name=l278 sig_type=std_logic lab=HOLD_N}
N 5340 900 5370 900 {}
C {lab_pin.sym} 5370 900 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {capa.sym} 5640 -100 0 0 {name=CWZI m=1 value=25f}
N 5640 -130 5640 -150 {}
C {lab_pin.sym} 5640 -150 0 1 {name=l280 sig_type=std_logic lab=ZI}
N 5640 -70 5640 -50 {}
C {lab_pin.sym} 5640 -50 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {wire estimate} 5730 -125 0 0 0.15 0.15 {}
C {capa.sym} 5640 100 0 0 {name=CWZ m=1 value=25f}
N 5640 70 5640 50 {}
C {lab_pin.sym} 5640 50 0 1 {name=l282 sig_type=std_logic lab=Z}
N 5640 130 5640 150 {}
C {lab_pin.sym} 5640 150 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {wire estimate} 5730 75 0 0 0.15 0.15 {}
