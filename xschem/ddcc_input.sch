v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DDCC input: two lvt pairs into a folded cascode} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 3200 0 {}
C {iopin.sym} -200 1000 0 1 {name=p_VSS lab=VSS}
N -200 1000 3200 1000 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 420 0 0 {name=MA1 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 420 0 1 {name=MA2 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 420 0 0 {name=MB1 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 420 0 1 {name=MB2 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {ipin.sym} -200 420 0 0 {name=p_Y1 lab=Y1}
N -200 420 280 420 {}
C {ipin.sym} -200 320 0 0 {name=p_Y2 lab=Y2}
C {ipin.sym} -200 360 0 0 {name=p_XS lab=XS}
C {ipin.sym} -200 280 0 0 {name=p_Y3S lab=Y3S}
N 580 420 620 420 {}
C {lab_pin.sym} 620 420 0 1 {name=l1 sig_type=std_logic lab=Y2}
N 780 420 740 420 {}
C {lab_pin.sym} 740 420 0 0 {name=l2 sig_type=std_logic lab=XS}
N 1080 420 1120 420 {}
C {lab_pin.sym} 1120 420 0 1 {name=l3 sig_type=std_logic lab=Y3S}
N 320 420 320 450 {}
N 540 420 540 450 {}
N 820 420 820 450 {}
N 1040 420 1040 450 {}
N 320 390 320 200 {}
N 320 200 2500 200 {}
N 1040 390 1040 200 {}
N 540 390 540 240 {}
N 540 240 1600 240 {}
N 820 390 820 240 {}
C {lab_wire.sym} 700 200 0 0 {name=l4 sig_type=std_logic lab=F2}
C {lab_wire.sym} 700 240 0 0 {name=l5 sig_type=std_logic lab=F1}
N 320 450 320 480 {}
N 320 480 540 480 {}
N 540 480 540 450 {}
N 820 450 820 480 {}
N 820 480 1040 480 {}
N 1040 480 1040 450 {}
C {lab_wire.sym} 380 480 0 0 {name=l6 sig_type=std_logic lab=SA}
C {lab_wire.sym} 880 480 0 0 {name=l7 sig_type=std_logic lab=SB}
T {pair A, lvt for headroom. 40 um2 for matching,
Vov near 0.2 V so it stays linear over +-0.2 V} 100 300 0 0 0.2 0.2 {}
T {as MA1} 580 330 0 0 0.2 0.2 {}
T {pair B, as pair A. Bulk on source in its isolated p-well,
so the common-mode shift of pair B gives no body effect} 640 520 0 0 0.2 0.2 {}
T {as MB1} 1100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 640 0 1 {name=MTD L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 410 640 0 0 {name=MTA L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 910 640 0 0 {name=MTB L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {ipin.sym} -200 560 0 0 {name=p_IBT lab=IBT}
C {ipin.sym} -200 800 0 0 {name=p_IBF lab=IBF}
C {ipin.sym} -200 840 0 0 {name=p_VCP lab=VCP}
C {ipin.sym} -200 880 0 0 {name=p_VCN lab=VCN}
N -200 560 200 560 {}
N 200 560 200 610 {}
N 240 640 390 640 {}
N 300 640 300 580 {}
N 300 580 200 580 {}
N 350 640 350 740 {}
N 350 740 870 740 {}
N 870 740 870 640 {}
N 870 640 890 640 {}
N 430 610 430 480 {}
N 930 610 930 480 {}
N 200 640 200 670 {}
N 200 670 200 1000 {}
N 430 640 430 670 {}
N 430 670 430 1000 {}
N 930 640 930 670 {}
N 930 670 930 1000 {}
T {tail diode, takes 5 uA
from bias, ratio 4} -150 680 0 0 0.2 0.2 {}
T {tail 20 uA, long L for
output resistance} 450 680 0 0 0.2 0.2 {}
T {as MTA} 950 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 120 0 1 {name=MF1 L=2 W=84 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 460 0 1 {name=MC1 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 640 0 1 {name=MN3 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 880 0 1 {name=MN1 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 120 0 0 {name=MF2 L=2 W=84 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 460 0 0 {name=MC2 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 640 0 0 {name=MN4 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 880 0 0 {name=MN2 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1600 120 1600 90 {}
N 1600 90 1600 0 {}
N 2500 120 2500 90 {}
N 2500 90 2500 0 {}
N 1600 880 1600 910 {}
N 1600 910 1600 1000 {}
N 2500 880 2500 910 {}
N 2500 910 2500 1000 {}
N 1600 150 1600 430 {}
N 2500 150 2500 430 {}
N 1600 490 1600 610 {}
C {lab_wire.sym} 1600 580 0 0 {name=l8 sig_type=std_logic lab=D1}
N 1600 670 1600 850 {}
C {lab_wire.sym} 1600 780 0 0 {name=l9 sig_type=std_logic lab=NS1}
N 2500 670 2500 850 {}
C {lab_wire.sym} 2500 780 0 0 {name=l10 sig_type=std_logic lab=NS2}
N 1600 460 1500 460 {}
C {lab_pin.sym} 1500 460 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 2500 460 2600 460 {}
C {lab_pin.sym} 2600 460 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 1600 640 1500 640 {}
C {lab_pin.sym} 1500 640 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 2500 640 2600 640 {}
C {lab_pin.sym} 2600 640 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1640 120 2460 120 {}
N 1640 460 2460 460 {}
N 1640 640 2460 640 {}
N 1640 880 2460 880 {}
N 1600 530 1700 530 {}
N 1700 530 1700 880 {}
T {folding source 30 uA. Vdsat under
0.25 V, L = 2 for output resistance} 1220 80 0 0 0.2 0.2 {}
T {as MF1} 2610 60 0 0 0.2 0.2 {}
T {PMOS cascode 10 uA,
L = 1 for gain} 1300 480 0 0 0.2 0.2 {}
T {as MC1} 2550 420 0 0 0.2 0.2 {}
T {mirror cascode} 1330 600 0 0 0.2 0.2 {}
T {as MN3} 2550 680 0 0 0.2 0.2 {}
T {NMOS mirror, kept small so
the mirror pole stays high} 1230 920 0 0 0.2 0.2 {}
T {as MN1} 2550 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 60 0 0 {name=MFD L=2 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1900 60 1900 30 {}
N 1900 30 1900 0 {}
N 1900 90 1900 120 {}
N 1860 60 1840 60 {}
N 1840 60 1840 120 {}
N 1760 120 1760 160 {}
C {lab_pin.sym} 1760 160 0 1 {name=l15 sig_type=std_logic lab=IBF}
T {folding diode, 5 uA, ratio 6} 2000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 2 0 {name=RCP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 400 0 0 {name=MCR L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2000 270 2000 250 {}
C {lab_pin.sym} 2000 250 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 2020 300 2060 300 {}
C {lab_pin.sym} 2060 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 2000 330 2000 370 {}
N 2000 430 2000 460 {}
N 1960 400 1940 400 {}
N 1940 400 1940 460 {}
N 2000 400 2100 400 {}
C {lab_pin.sym} 2100 400 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2000 355 0 0 {name=l19 sig_type=std_logic lab=RCP}
N 1760 460 1760 500 {}
C {lab_pin.sym} 1760 500 0 1 {name=l20 sig_type=std_logic lab=VCP}
T {VCP replica, about 50 kohm. Drops 0.25 V
at 5 uA, so F1 and F2 sit 0.25 V below VDD} 2140 270 0 0 0.2 0.2 {}
T {VCP diode at the current
density of MC1 and MC2} 2140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 700 0 0 {name=MNR L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 790 2 0 {name=RCN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
N 2000 670 2000 640 {}
N 1960 700 1940 700 {}
N 1940 700 1940 640 {}
N 2000 730 2000 760 {}
C {lab_wire.sym} 2000 745 0 0 {name=l21 sig_type=std_logic lab=RCN}
N 2000 820 2000 1000 {}
N 2020 790 2060 790 {}
C {lab_pin.sym} 2060 790 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 2000 700 2100 700 {}
C {lab_pin.sym} 2100 700 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1800 640 1800 680 {}
C {lab_pin.sym} 1800 680 0 1 {name=l24 sig_type=std_logic lab=VCN}
T {VCN diode at the current
density of MN3 and MN4} 2140 660 0 0 0.2 0.2 {}
T {VCN replica, about 30 kohm.
Puts NS1 and NS2 near 0.15 V} 2140 770 0 0 0.2 0.2 {}
N 2500 490 2500 520 {}
N 2500 520 3200 520 {}
C {opin.sym} 3200 520 0 0 {name=p_GP lab=GP}
N 2500 610 2500 580 {}
N 2500 580 3200 580 {}
C {opin.sym} 3200 580 0 0 {name=p_GN lab=GN}
N 2500 260 2800 260 {}
C {capa.sym} 2600 320 0 0 {name=CWF2 m=1 value=10f}
N 2600 290 2600 260 {}
N 2600 350 2600 370 {}
C {lab_pin.sym} 2600 370 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 320 0 0 {name=CC1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2800 290 2800 260 {}
N 2800 350 2800 360 {}
N 2800 360 3200 360 {}
C {iopin.sym} 3200 360 0 0 {name=p_XC lab=XC}
T {cascode compensation from XD into F2. MIM 15 x 15 um,
about 0.45 pF, for 64 deg of X-loop margin at tt (60 needed)} 2840 200 0 0 0.2 0.2 {}
N 2500 760 2800 760 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 820 0 0 {name=CC2 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2800 790 2800 760 {}
N 2800 850 2800 870 {}
C {lab_pin.sym} 2800 870 0 1 {name=l26 sig_type=std_logic lab=XC}
T {as CC1, from XD into NS2} 2840 780 0 0 0.2 0.2 {}
C {capa.sym} 2950 460 2 1 {name=CWGP m=1 value=10f}
N 2950 490 2950 520 {}
N 2950 430 2950 420 {}
C {lab_pin.sym} 2950 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {capa.sym} 3050 640 0 0 {name=CWGN m=1 value=10f}
N 3050 610 3050 580 {}
N 3050 670 3050 1000 {}
C {capa.sym} 1300 300 0 0 {name=CWF1 m=1 value=10f}
N 1300 270 1300 240 {}
N 1300 330 1300 350 {}
C {lab_pin.sym} 1300 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wire estimates} 2900 680 0 0 0.2 0.2 {}
