v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain hold from the line (Z) to H} -100 -300 0 0 0.4 0.4 {}
C {iopin.sym} -100 -120 0 0 {name=p_VDD lab=VDD}
N -100 -120 -60 -120 {}
C {lab_pin.sym} -60 -120 0 1 {name=lp_VDD sig_type=std_logic lab=VDD}
C {iopin.sym} -100 -80 0 0 {name=p_VSS lab=VSS}
N -100 -80 -60 -80 {}
C {lab_pin.sym} -60 -80 0 1 {name=lp_VSS sig_type=std_logic lab=VSS}
C {iopin.sym} -100 -40 0 0 {name=p_VREF lab=VREF}
N -100 -40 -60 -40 {}
C {lab_pin.sym} -60 -40 0 1 {name=lp_VREF sig_type=std_logic lab=VREF}
C {ipin.sym} -100 0 0 0 {name=p_Z lab=Z}
N -100 0 -60 0 {}
C {lab_pin.sym} -60 0 0 1 {name=lp_Z sig_type=std_logic lab=Z}
C {opin.sym} -100 40 0 0 {name=p_H lab=H}
N -100 40 -60 40 {}
C {lab_pin.sym} -60 40 0 1 {name=lp_H sig_type=std_logic lab=H}
C {ipin.sym} -100 80 0 0 {name=p_FB lab=FB}
N -100 80 -60 80 {}
C {lab_pin.sym} -60 80 0 1 {name=lp_FB sig_type=std_logic lab=FB}
C {ipin.sym} -100 120 0 0 {name=p_IS lab=IS}
N -100 120 -60 120 {}
C {lab_pin.sym} -60 120 0 1 {name=lp_IS sig_type=std_logic lab=IS}
C {ipin.sym} -100 160 0 0 {name=p_HOLD lab=HOLD}
N -100 160 -60 160 {}
C {lab_pin.sym} -60 160 0 1 {name=lp_HOLD sig_type=std_logic lab=HOLD}
C {ipin.sym} -100 200 0 0 {name=p_HOLD_N lab=HOLD_N}
N -100 200 -60 200 {}
C {lab_pin.sym} -60 200 0 1 {name=lp_HOLD_N sig_type=std_logic lab=HOLD_N}
T {reference, cut off when the hold ends} 160 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MEN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 220 -130 220 -150 {}
C {lab_pin.sym} 220 -150 0 1 {name=l1 sig_type=std_logic lab=IS}
N 220 -70 220 -50 {}
C {lab_pin.sym} 220 -50 0 1 {name=l2 sig_type=std_logic lab=NB}
N 180 -100 150 -100 {}
C {lab_pin.sym} 150 -100 0 0 {name=l3 sig_type=std_logic lab=HOLD_N}
N 220 -100 250 -100 {}
C {lab_pin.sym} 250 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {cuts the 5 uA reference
when the hold ends} 290 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNB L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 220 70 220 50 {}
C {lab_pin.sym} 220 50 0 1 {name=l5 sig_type=std_logic lab=NB}
N 220 130 220 150 {}
C {lab_pin.sym} 220 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 180 100 150 100 {}
C {lab_pin.sym} 150 100 0 0 {name=l7 sig_type=std_logic lab=NB}
N 220 100 250 100 {}
C {lab_pin.sym} 250 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {reference diode, L = 4
for the mirrors below} 290 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNC L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 220 270 220 250 {}
C {lab_pin.sym} 220 250 0 1 {name=l9 sig_type=std_logic lab=PB}
N 220 330 220 350 {}
C {lab_pin.sym} 220 350 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 180 300 150 300 {}
C {lab_pin.sym} 150 300 0 0 {name=l11 sig_type=std_logic lab=NB}
N 220 300 250 300 {}
C {lab_pin.sym} 250 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2 uA into MPB} 290 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MPB L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 220 470 220 450 {}
C {lab_pin.sym} 220 450 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 220 530 220 550 {}
C {lab_pin.sym} 220 550 0 1 {name=l14 sig_type=std_logic lab=PB}
N 180 500 150 500 {}
C {lab_pin.sym} 150 500 0 0 {name=l15 sig_type=std_logic lab=PB}
N 220 500 250 500 {}
C {lab_pin.sym} 250 500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS reference, 2 uA} 290 475 0 0 0.15 0.15 {}
T {input followers and their sinks} 480 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -100 0 0 {name=RIN L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
N 520 -130 520 -150 {}
C {lab_pin.sym} 520 -150 0 1 {name=l17 sig_type=std_logic lab=Z}
N 520 -70 520 -50 {}
C {lab_pin.sym} 520 -50 0 1 {name=l18 sig_type=std_logic lab=ZG}
N 500 -100 470 -100 {}
C {lab_pin.sym} 470 -100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {about 200 kohm: with CG it keeps
the follower kicks off the line} 610 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 100 0 0 {name=CG W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 520 70 520 50 {}
C {lab_pin.sym} 520 50 0 1 {name=l20 sig_type=std_logic lab=ZG}
N 520 130 520 150 {}
C {lab_pin.sym} 520 150 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {0.2 pF} 610 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=MFZ L=1.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 540 270 540 250 {}
C {lab_pin.sym} 540 250 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 540 330 540 350 {}
C {lab_pin.sym} 540 350 0 1 {name=l23 sig_type=std_logic lab=ZS}
N 500 300 470 300 {}
C {lab_pin.sym} 470 300 0 0 {name=l24 sig_type=std_logic lab=ZG}
N 540 300 570 300 {}
C {lab_pin.sym} 570 300 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {follower from Z, 36 um2 for
about 0.9 mV sigma against MFH} 610 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=MFH L=1.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 540 470 540 450 {}
C {lab_pin.sym} 540 450 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 540 530 540 550 {}
C {lab_pin.sym} 540 550 0 1 {name=l27 sig_type=std_logic lab=HS}
N 500 500 470 500 {}
C {lab_pin.sym} 470 500 0 0 {name=l28 sig_type=std_logic lab=FB}
N 540 500 570 500 {}
C {lab_pin.sym} 570 500 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {matched to MFZ} 610 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MSZ L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 540 670 540 650 {}
C {lab_pin.sym} 540 650 0 1 {name=l30 sig_type=std_logic lab=ZS}
N 540 730 540 750 {}
C {lab_pin.sym} 540 750 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 500 700 470 700 {}
C {lab_pin.sym} 470 700 0 0 {name=l32 sig_type=std_logic lab=NB}
N 540 700 570 700 {}
C {lab_pin.sym} 570 700 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {1 uA sink, L = 4 to match MSH} 610 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MSH L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 540 870 540 850 {}
C {lab_pin.sym} 540 850 0 1 {name=l34 sig_type=std_logic lab=HS}
N 540 930 540 950 {}
C {lab_pin.sym} 540 950 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 500 900 470 900 {}
C {lab_pin.sym} 470 900 0 0 {name=l36 sig_type=std_logic lab=NB}
N 540 900 570 900 {}
C {lab_pin.sym} 570 900 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {1 uA sink} 610 875 0 0 0.15 0.15 {}
T {tail and P pair} 800 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -100 0 0 {name=MT L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 860 -130 860 -150 {}
C {lab_pin.sym} 860 -150 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 860 -70 860 -50 {}
C {lab_pin.sym} 860 -50 0 1 {name=l39 sig_type=std_logic lab=TAIL}
N 820 -100 790 -100 {}
C {lab_pin.sym} 790 -100 0 0 {name=l40 sig_type=std_logic lab=PB}
N 860 -100 890 -100 {}
C {lab_pin.sym} 890 -100 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {4 uA tail, wide for 0.3 V
headroom at 1.2 V on 1.62 V} 930 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=MPZ L=2 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 860 70 860 50 {}
C {lab_pin.sym} 860 50 0 1 {name=l42 sig_type=std_logic lab=TAIL}
N 860 130 860 150 {}
C {lab_pin.sym} 860 150 0 1 {name=l43 sig_type=std_logic lab=GN}
N 820 100 790 100 {}
C {lab_pin.sym} 790 100 0 0 {name=l44 sig_type=std_logic lab=ZS}
N 860 100 890 100 {}
C {lab_pin.sym} 890 100 0 1 {name=l45 sig_type=std_logic lab=TAIL}
T {P pair in weak inversion,
60 um2 for about 1.4 mV sigma} 930 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=MPH L=2 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 860 270 860 250 {}
C {lab_pin.sym} 860 250 0 1 {name=l46 sig_type=std_logic lab=TAIL}
N 860 330 860 350 {}
C {lab_pin.sym} 860 350 0 1 {name=l47 sig_type=std_logic lab=DH}
N 820 300 790 300 {}
C {lab_pin.sym} 790 300 0 0 {name=l48 sig_type=std_logic lab=HS}
N 860 300 890 300 {}
C {lab_pin.sym} 890 300 0 1 {name=l49 sig_type=std_logic lab=TAIL}
T {matched to MPZ} 930 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 500 0 0 {name=MDH L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 860 470 860 450 {}
C {lab_pin.sym} 860 450 0 1 {name=l50 sig_type=std_logic lab=DH}
N 860 530 860 550 {}
C {lab_pin.sym} 860 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 820 500 790 500 {}
C {lab_pin.sym} 790 500 0 0 {name=l52 sig_type=std_logic lab=DH}
N 860 500 890 500 {}
C {lab_pin.sym} 890 500 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {lvt mirror keeps GN low
enough for the pair at 0.6 V} 930 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 700 0 0 {name=MM L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 860 670 860 650 {}
C {lab_pin.sym} 860 650 0 1 {name=l54 sig_type=std_logic lab=GN}
N 860 730 860 750 {}
C {lab_pin.sym} 860 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 820 700 790 700 {}
C {lab_pin.sym} 790 700 0 0 {name=l56 sig_type=std_logic lab=DH}
N 860 700 890 700 {}
C {lab_pin.sym} 890 700 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {mirror output} 930 675 0 0 0.15 0.15 {}
T {floating class-AB control} 1120 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -100 0 0 {name=MIFP L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1180 -130 1180 -150 {}
C {lab_pin.sym} 1180 -150 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 1180 -70 1180 -50 {}
C {lab_pin.sym} 1180 -50 0 1 {name=l59 sig_type=std_logic lab=GP}
N 1140 -100 1110 -100 {}
C {lab_pin.sym} 1110 -100 0 0 {name=l60 sig_type=std_logic lab=PB}
N 1180 -100 1210 -100 {}
C {lab_pin.sym} 1210 -100 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {2 uA into the floating pair} 1250 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MIFN L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1180 70 1180 50 {}
C {lab_pin.sym} 1180 50 0 1 {name=l62 sig_type=std_logic lab=GN}
N 1180 130 1180 150 {}
C {lab_pin.sym} 1180 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1140 100 1110 100 {}
C {lab_pin.sym} 1110 100 0 0 {name=l64 sig_type=std_logic lab=NB}
N 1180 100 1210 100 {}
C {lab_pin.sym} 1210 100 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {2 uA out of it} 1250 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 300 0 0 {name=MFN L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1180 270 1180 250 {}
C {lab_pin.sym} 1180 250 0 1 {name=l66 sig_type=std_logic lab=GP}
N 1180 330 1180 350 {}
C {lab_pin.sym} 1180 350 0 1 {name=l67 sig_type=std_logic lab=GN}
N 1140 300 1110 300 {}
C {lab_pin.sym} 1110 300 0 0 {name=l68 sig_type=std_logic lab=VFN}
N 1180 300 1210 300 {}
C {lab_pin.sym} 1210 300 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {floating class-AB control} 1250 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 500 0 0 {name=MFP L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1180 470 1180 450 {}
C {lab_pin.sym} 1180 450 0 1 {name=l70 sig_type=std_logic lab=GP}
N 1180 530 1180 550 {}
C {lab_pin.sym} 1180 550 0 1 {name=l71 sig_type=std_logic lab=GN}
N 1140 500 1110 500 {}
C {lab_pin.sym} 1110 500 0 0 {name=l72 sig_type=std_logic lab=VFP}
N 1180 500 1210 500 {}
C {lab_pin.sym} 1210 500 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {floating class-AB control} 1250 475 0 0 0.15 0.15 {}
T {VFN stack} 1440 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -100 0 0 {name=MRS L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1500 -130 1500 -150 {}
C {lab_pin.sym} 1500 -150 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 1500 -70 1500 -50 {}
C {lab_pin.sym} 1500 -50 0 1 {name=l75 sig_type=std_logic lab=VFN}
N 1460 -100 1430 -100 {}
C {lab_pin.sym} 1430 -100 0 0 {name=l76 sig_type=std_logic lab=PB}
N 1500 -100 1530 -100 {}
C {lab_pin.sym} 1530 -100 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {1 uA for the VFN stack} 1570 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 100 0 0 {name=MRN2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1500 70 1500 50 {}
C {lab_pin.sym} 1500 50 0 1 {name=l78 sig_type=std_logic lab=VFN}
N 1500 130 1500 150 {}
C {lab_pin.sym} 1500 150 0 1 {name=l79 sig_type=std_logic lab=RN1}
N 1460 100 1430 100 {}
C {lab_pin.sym} 1430 100 0 0 {name=l80 sig_type=std_logic lab=VFN}
N 1500 100 1530 100 {}
C {lab_pin.sym} 1530 100 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {replica of MFN} 1570 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 300 0 0 {name=MRN1 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1500 270 1500 250 {}
C {lab_pin.sym} 1500 250 0 1 {name=l82 sig_type=std_logic lab=RN1}
N 1500 330 1500 350 {}
C {lab_pin.sym} 1500 350 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1460 300 1430 300 {}
C {lab_pin.sym} 1430 300 0 0 {name=l84 sig_type=std_logic lab=RN1}
N 1500 300 1530 300 {}
C {lab_pin.sym} 1530 300 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {MON at a quarter width} 1570 275 0 0 0.15 0.15 {}
T {VFP stack} 1760 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MRP1 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1820 -130 1820 -150 {}
C {lab_pin.sym} 1820 -150 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 1820 -70 1820 -50 {}
C {lab_pin.sym} 1820 -50 0 1 {name=l87 sig_type=std_logic lab=RP1}
N 1780 -100 1750 -100 {}
C {lab_pin.sym} 1750 -100 0 0 {name=l88 sig_type=std_logic lab=RP1}
N 1820 -100 1850 -100 {}
C {lab_pin.sym} 1850 -100 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {MOP at a quarter width} 1890 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=MRP2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1820 70 1820 50 {}
C {lab_pin.sym} 1820 50 0 1 {name=l90 sig_type=std_logic lab=RP1}
N 1820 130 1820 150 {}
C {lab_pin.sym} 1820 150 0 1 {name=l91 sig_type=std_logic lab=VFP}
N 1780 100 1750 100 {}
C {lab_pin.sym} 1750 100 0 0 {name=l92 sig_type=std_logic lab=VFP}
N 1820 100 1850 100 {}
C {lab_pin.sym} 1850 100 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {replica of MFP} 1890 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MRK L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 1820 270 1820 250 {}
C {lab_pin.sym} 1820 250 0 1 {name=l94 sig_type=std_logic lab=VFP}
N 1820 330 1820 350 {}
C {lab_pin.sym} 1820 350 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 1780 300 1750 300 {}
C {lab_pin.sym} 1750 300 0 0 {name=l96 sig_type=std_logic lab=NB}
N 1820 300 1850 300 {}
C {lab_pin.sym} 1850 300 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {1 uA for the VFP stack} 1890 275 0 0 0.15 0.15 {}
T {output} 2080 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -100 0 0 {name=MOP L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2140 -130 2140 -150 {}
C {lab_pin.sym} 2140 -150 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 2140 -70 2140 -50 {}
C {lab_pin.sym} 2140 -50 0 1 {name=l99 sig_type=std_logic lab=H}
N 2100 -100 2070 -100 {}
C {lab_pin.sym} 2070 -100 0 0 {name=l100 sig_type=std_logic lab=GP}
N 2140 -100 2170 -100 {}
C {lab_pin.sym} 2170 -100 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {sources 30 uA at 1.2 V on 1.62 V} 2210 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 100 0 0 {name=MON L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2140 70 2140 50 {}
C {lab_pin.sym} 2140 50 0 1 {name=l102 sig_type=std_logic lab=H}
N 2140 130 2140 150 {}
C {lab_pin.sym} 2140 150 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 2100 100 2070 100 {}
C {lab_pin.sym} 2070 100 0 0 {name=l104 sig_type=std_logic lab=GN}
N 2140 100 2170 100 {}
C {lab_pin.sym} 2170 100 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {sinks 30 uA at 0.6 V, about 5 uA idle} 2210 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 300 0 0 {name=CCP W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2120 270 2120 250 {}
C {lab_pin.sym} 2120 250 0 1 {name=l106 sig_type=std_logic lab=GP}
N 2120 330 2120 350 {}
C {lab_pin.sym} 2120 350 0 1 {name=l107 sig_type=std_logic lab=H}
T {Miller, 0.45 pF} 2210 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 500 0 0 {name=CCN W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2120 470 2120 450 {}
C {lab_pin.sym} 2120 450 0 1 {name=l108 sig_type=std_logic lab=GN}
N 2120 530 2120 550 {}
C {lab_pin.sym} 2120 550 0 1 {name=l109 sig_type=std_logic lab=H}
T {Miller, 0.45 pF} 2210 475 0 0 0.15 0.15 {}
T {parks} 2400 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -100 0 0 {name=MPKP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2460 -130 2460 -150 {}
C {lab_pin.sym} 2460 -150 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 2460 -70 2460 -50 {}
C {lab_pin.sym} 2460 -50 0 1 {name=l111 sig_type=std_logic lab=GP}
N 2420 -100 2390 -100 {}
C {lab_pin.sym} 2390 -100 0 0 {name=l112 sig_type=std_logic lab=HOLD}
N 2460 -100 2490 -100 {}
C {lab_pin.sym} 2490 -100 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {parks while the hold is off} 2530 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 100 0 0 {name=MPKB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
N 2460 70 2460 50 {}
C {lab_pin.sym} 2460 50 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 2460 130 2460 150 {}
C {lab_pin.sym} 2460 150 0 1 {name=l115 sig_type=std_logic lab=PB}
N 2420 100 2390 100 {}
C {lab_pin.sym} 2390 100 0 0 {name=l116 sig_type=std_logic lab=HOLD}
N 2460 100 2490 100 {}
C {lab_pin.sym} 2490 100 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=MPKN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 270 2460 250 {}
C {lab_pin.sym} 2460 250 0 1 {name=l118 sig_type=std_logic lab=GN}
N 2460 330 2460 350 {}
C {lab_pin.sym} 2460 350 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 2420 300 2390 300 {}
C {lab_pin.sym} 2390 300 0 0 {name=l120 sig_type=std_logic lab=HOLD_N}
N 2460 300 2490 300 {}
C {lab_pin.sym} 2490 300 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 500 0 0 {name=MPKR L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 470 2460 450 {}
C {lab_pin.sym} 2460 450 0 1 {name=l122 sig_type=std_logic lab=NB}
N 2460 530 2460 550 {}
C {lab_pin.sym} 2460 550 0 1 {name=l123 sig_type=std_logic lab=VSS}
N 2420 500 2390 500 {}
C {lab_pin.sym} 2390 500 0 0 {name=l124 sig_type=std_logic lab=HOLD_N}
N 2460 500 2490 500 {}
C {lab_pin.sym} 2490 500 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 700 0 0 {name=MPKH L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
N 2460 670 2460 650 {}
C {lab_pin.sym} 2460 650 0 1 {name=l126 sig_type=std_logic lab=H}
N 2460 730 2460 750 {}
C {lab_pin.sym} 2460 750 0 1 {name=l127 sig_type=std_logic lab=VREF}
N 2420 700 2390 700 {}
C {lab_pin.sym} 2390 700 0 0 {name=l128 sig_type=std_logic lab=HOLD_N}
N 2460 700 2490 700 {}
C {lab_pin.sym} 2490 700 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {H rests at VREF while off, so the
buffer starts near the line} 2530 675 0 0 0.15 0.15 {}
