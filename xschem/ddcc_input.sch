v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DDCC input: two lvt pairs into a folded cascode} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p_Y1 lab=Y1}
C {ipin.sym} -400 -90 0 0 {name=p_Y2 lab=Y2}
C {ipin.sym} -400 -60 0 0 {name=p_XS lab=XS}
C {ipin.sym} -400 -30 0 0 {name=p_Y3S lab=Y3S}
C {iopin.sym} -400 0 0 0 {name=p_XC lab=XC}
C {opin.sym} -400 30 0 0 {name=p_GP lab=GP}
C {opin.sym} -400 60 0 0 {name=p_GN lab=GN}
C {ipin.sym} -400 90 0 0 {name=p_IBT lab=IBT}
C {ipin.sym} -400 120 0 0 {name=p_VCN lab=VCN}
C {ipin.sym} -400 150 0 0 {name=p_IBF lab=IBF}
C {ipin.sym} -400 180 0 0 {name=p_VCP lab=VCP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=F2}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=SA}
T {pair A, lvt for headroom. 40 um2 for matching,
Vov near 0.2 V so it stays linear over +-0.2 V} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MA2 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=F1}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=SA}
T {as MA1} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MB1 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1620 30 0 1 {name=l10 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=SB}
T {pair B, as pair A. Bulk on source in its isolated p-well,
so the common-mode shift of pair B gives no body effect} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MB2 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 sig_type=std_logic lab=F2}
C {lab_pin.sym} 2420 30 0 1 {name=l14 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2380 0 0 0 {name=l15 sig_type=std_logic lab=Y3S}
C {lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=SB}
T {as MB1} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MTD L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail diode, takes 5 uA from bias, ratio 4} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MTA L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=SA}
C {lab_pin.sym} 820 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l23 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {tail 20 uA, long L for output resistance} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MTB L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 270 0 1 {name=l25 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1620 330 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l27 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 1620 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as MTA} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MFD L=2 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 330 0 1 {name=l30 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 2380 300 0 0 {name=l31 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 2420 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {folding diode, 5 uA, ratio 6} 2340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MF1 L=2 W=84 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l34 sig_type=std_logic lab=F1}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {folding source 30 uA. Vdsat under 0.25 V,
L = 2 for output resistance} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MF2 L=2 W=84 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 630 0 1 {name=l38 sig_type=std_logic lab=F2}
C {lab_pin.sym} 780 600 0 0 {name=l39 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as MF1} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MC1 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 570 0 1 {name=l41 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1620 630 0 1 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1580 600 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1620 600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {PMOS cascode 10 uA, L = 1 for gain} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MC2 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 570 0 1 {name=l45 sig_type=std_logic lab=F2}
C {lab_pin.sym} 2420 630 0 1 {name=l46 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2380 600 0 0 {name=l47 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {as MC1} 2340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RCP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 870 0 1 {name=l50 sig_type=std_logic lab=RCP}
C {lab_pin.sym} -20 900 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {VCP replica, about 50 kohm. Drops 0.25 V at 5 uA,
so F1 and F2 sit 0.25 V below VDD} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MCR L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 870 0 1 {name=l52 sig_type=std_logic lab=RCP}
C {lab_pin.sym} 820 930 0 1 {name=l53 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 780 900 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 820 900 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {VCP diode at the current density of MC1 and MC2} 740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MN1 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 870 0 1 {name=l56 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1620 930 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l58 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620 900 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {NMOS mirror, kept small so the mirror pole stays high} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 900 0 0 {name=MN2 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 870 0 1 {name=l60 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 2420 930 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 900 0 0 {name=l62 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2420 900 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {as MN1} 2340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN3 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 1 {name=l64 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 1230 0 1 {name=l65 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 1200 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {mirror cascode} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MN4 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 1170 0 1 {name=l68 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 1230 0 1 {name=l69 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 780 1200 0 0 {name=l70 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 820 1200 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {as MN3} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RCN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1230 0 1 {name=l72 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 1600 1170 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {VCN replica, about 30 kohm.
Puts NS1 and NS2 near 0.15 V} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MNR L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 1170 0 1 {name=l75 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 1230 0 1 {name=l76 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 2380 1200 0 0 {name=l77 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 1200 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {VCN diode at the current density of MN3 and MN4} 2340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CC1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l79 sig_type=std_logic lab=F2}
C {lab_pin.sym} 0 1530 0 1 {name=l80 sig_type=std_logic lab=XC}
T {cascode compensation from XD into F2. MIM 15 x 15 um,
about 0.45 pF, for 64 deg of X-loop margin at tt (60 needed)} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CC2 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l81 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 800 1530 0 1 {name=l82 sig_type=std_logic lab=XC}
T {as CC1, from XD into NS2} 740 1560 0 0 0.2 0.2 {}
T {wire estimates} -60 1800 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=CWF1 m=1 value=10f}
C {lab_pin.sym} 0 1870 0 1 {name=l83 sig_type=std_logic lab=F1}
C {lab_pin.sym} 0 1930 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1900 0 0 {name=CWF2 m=1 value=10f}
C {lab_pin.sym} 400 1870 0 1 {name=l85 sig_type=std_logic lab=F2}
C {lab_pin.sym} 400 1930 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1900 0 0 {name=CWGP m=1 value=10f}
C {lab_pin.sym} 800 1870 0 1 {name=l87 sig_type=std_logic lab=GP}
C {lab_pin.sym} 800 1930 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1900 0 0 {name=CWGN m=1 value=10f}
C {lab_pin.sym} 1200 1870 0 1 {name=l89 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1200 1930 0 1 {name=l90 sig_type=std_logic lab=VSS}
