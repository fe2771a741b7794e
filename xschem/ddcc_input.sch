v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DDCC input, two degenerated lvt pairs into a folded cascode} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 3300 0 {}
C {iopin.sym} -200 1000 0 1 {name=p_VSS lab=VSS}
N -200 1000 3300 1000 {}
C {ipin.sym} -200 420 0 0 {name=p_Y1 lab=Y1}
C {ipin.sym} -200 320 0 0 {name=p_Y2 lab=Y2}
C {ipin.sym} -200 360 0 0 {name=p_XS lab=XS}
C {ipin.sym} -200 280 0 0 {name=p_Y3S lab=Y3S}
C {ipin.sym} -200 560 0 0 {name=p_IBT lab=IBT}
C {ipin.sym} -200 800 0 0 {name=p_IBF lab=IBF}
C {ipin.sym} -200 840 0 0 {name=p_VCP lab=VCP}
C {ipin.sym} -200 880 0 0 {name=p_VCN lab=VCN}
C {ipin.sym} -200 920 0 0 {name=p_VFN lab=VFN}
C {ipin.sym} -200 960 0 0 {name=p_VFP lab=VFP}
C {opin.sym} 3300 520 0 0 {name=p_GP lab=GP}
C {opin.sym} 3300 580 0 0 {name=p_GN lab=GN}
C {iopin.sym} 3300 360 0 0 {name=p_XC lab=XC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 420 0 0 {name=MA1 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 420 0 1 {name=MA2 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 320 420 460 420 {}
N 600 420 460 420 {}
N 460 420 460 550 {}
C {lab_wire.sym} 460 490 0 0 {name=l1 sig_type=std_logic lab=PWA}
N 320 450 320 550 {}
N 320 550 320 690 {}
N 600 450 600 550 {}
N 600 550 600 690 {}
C {lab_wire.sym} 320 640 0 0 {name=l2 sig_type=std_logic lab=SA1}
C {lab_wire.sym} 600 640 0 0 {name=l3 sig_type=std_logic lab=SA2}
C {sky130_fd_pr/res_high_po.sym} 390 550 1 1 {name=RA1 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 530 550 1 1 {name=RA2 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
N 320 550 360 550 {}
N 420 550 460 550 {}
N 460 550 500 550 {}
N 560 550 600 550 {}
N 390 570 390 600 {}
N 390 600 460 600 {}
N 460 600 530 600 {}
N 530 600 530 570 {}
N 460 600 460 630 {}
C {lab_pin.sym} 460 630 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 720 0 1 {name=MTA1 L=4 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 720 0 0 {name=MTA2 L=4 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 360 720 460 720 {}
N 460 720 560 720 {}
N 460 720 460 760 {}
C {lab_pin.sym} 460 760 0 1 {name=l5 sig_type=std_logic lab=IBT}
N 320 720 320 750 {}
N 320 750 320 1000 {}
N 600 720 600 750 {}
N 600 750 600 1000 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 420 0 0 {name=MB1 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 420 0 1 {name=MB2 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 840 420 980 420 {}
N 1120 420 980 420 {}
N 980 420 980 550 {}
C {lab_wire.sym} 980 490 0 0 {name=l6 sig_type=std_logic lab=PWB}
N 840 450 840 550 {}
N 840 550 840 690 {}
N 1120 450 1120 550 {}
N 1120 550 1120 690 {}
C {lab_wire.sym} 840 640 0 0 {name=l7 sig_type=std_logic lab=SB1}
C {lab_wire.sym} 1120 640 0 0 {name=l8 sig_type=std_logic lab=SB2}
C {sky130_fd_pr/res_high_po.sym} 910 550 1 1 {name=RB1 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1050 550 1 1 {name=RB2 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
N 840 550 880 550 {}
N 940 550 980 550 {}
N 980 550 1020 550 {}
N 1080 550 1120 550 {}
N 910 570 910 600 {}
N 910 600 980 600 {}
N 980 600 1050 600 {}
N 1050 600 1050 570 {}
N 980 600 980 630 {}
C {lab_pin.sym} 980 630 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 720 0 1 {name=MTB1 L=4 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 720 0 0 {name=MTB2 L=4 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 880 720 980 720 {}
N 980 720 1080 720 {}
N 980 720 980 760 {}
C {lab_pin.sym} 980 760 0 1 {name=l10 sig_type=std_logic lab=IBT}
N 840 720 840 750 {}
N 840 750 840 1000 {}
N 1120 720 1120 750 {}
N 1120 750 1120 1000 {}
N -200 420 280 420 {}
N 640 420 680 420 {}
C {lab_pin.sym} 680 420 0 1 {name=l11 sig_type=std_logic lab=Y2}
N 800 420 760 420 {}
C {lab_pin.sym} 760 420 0 0 {name=l12 sig_type=std_logic lab=XS}
N 1160 420 1200 420 {}
C {lab_pin.sym} 1200 420 0 1 {name=l13 sig_type=std_logic lab=Y3S}
N 320 390 320 200 {}
N 320 200 2600 200 {}
N 1120 390 1120 200 {}
N 600 390 600 240 {}
N 600 240 1700 240 {}
N 840 390 840 240 {}
C {lab_wire.sym} 720 200 0 0 {name=l14 sig_type=std_logic lab=F2}
C {lab_wire.sym} 720 240 0 0 {name=l15 sig_type=std_logic lab=F1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 720 0 1 {name=MTD L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N -200 560 160 560 {}
N 160 560 160 660 {}
N 160 660 160 690 {}
N 160 660 220 660 {}
N 220 660 220 720 {}
N 220 720 200 720 {}
N 160 720 160 750 {}
N 160 750 160 1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 120 0 1 {name=MF1 L=2 W=230 nf=23 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 120 0 0 {name=MF2 L=2 W=230 nf=23 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1700 120 1700 90 {}
N 1700 90 1700 0 {}
N 2600 120 2600 90 {}
N 2600 90 2600 0 {}
N 1740 120 2560 120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 60 0 0 {name=MFD L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2000 60 2000 30 {}
N 2000 30 2000 0 {}
N 2000 90 2000 120 {}
N 1960 60 1940 60 {}
N 1940 60 1940 120 {}
N 1860 120 1860 160 {}
C {lab_pin.sym} 1860 160 0 1 {name=l16 sig_type=std_logic lab=IBF}
N 1700 150 1700 240 {}
N 1700 240 1700 370 {}
N 2600 150 2600 200 {}
N 2600 200 2600 370 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 400 0 1 {name=MC1 L=1 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 400 0 0 {name=MC2 L=1 W=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 1700 400 1600 400 {}
C {lab_pin.sym} 1600 400 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 2600 400 2700 400 {}
C {lab_pin.sym} 2700 400 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1740 400 1860 400 {}
N 1860 400 2040 400 {}
N 2040 400 2100 400 {}
N 2100 400 2560 400 {}
N 1860 400 1860 440 {}
C {lab_pin.sym} 1860 440 0 1 {name=l19 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 280 0 0 {name=MPREP L=2 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2100 280 2100 250 {}
N 2100 250 2100 230 {}
C {lab_pin.sym} 2100 230 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 2060 280 2040 280 {}
N 2040 280 2040 325 {}
N 2040 325 2100 325 {}
N 2100 310 2100 325 {}
N 2100 325 2100 340 {}
C {lab_wire.sym} 2100 333 0 1 {name=l21 sig_type=std_logic lab=RPA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 370 0 0 {name=MCR L=1 W=160 nf=2 ad=23.2 as=46.4 pd=160.6 ps=321.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
N 2100 370 2100 340 {}
N 2060 370 2040 370 {}
N 2040 370 2040 400 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 500 0 1 {name=MFPR L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 500 0 1 {name=MFNR L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1700 430 1700 450 {}
N 1700 450 1700 470 {}
N 1700 450 1400 450 {}
N 1400 450 1400 470 {}
C {lab_wire.sym} 1550 450 0 0 {name=l22 sig_type=std_logic lab=GPR}
N 1400 530 1400 550 {}
N 1400 550 1700 550 {}
N 1700 530 1700 550 {}
N 1700 550 1700 590 {}
N 1700 590 1700 650 {}
C {lab_wire.sym} 1550 550 0 0 {name=l23 sig_type=std_logic lab=GNR}
N 1440 500 1480 500 {}
C {lab_pin.sym} 1480 500 0 1 {name=l24 sig_type=std_logic lab=VFN}
N 1400 500 1340 500 {}
C {lab_pin.sym} 1340 500 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 1740 500 1780 500 {}
C {lab_pin.sym} 1780 500 0 1 {name=l26 sig_type=std_logic lab=VFP}
N 1700 500 1620 500 {}
C {lab_pin.sym} 1620 500 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 2600 430 2600 520 {}
N 2600 520 3300 520 {}
N 2600 650 2600 580 {}
N 2600 580 3300 580 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 680 0 1 {name=MN3 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 680 0 0 {name=MN4 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1740 680 1780 680 {}
C {lab_pin.sym} 1780 680 0 1 {name=l28 sig_type=std_logic lab=VCN}
N 1700 680 1600 680 {}
C {lab_pin.sym} 1600 680 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 2600 680 2700 680 {}
C {lab_pin.sym} 2700 680 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1700 710 1700 870 {}
C {lab_wire.sym} 1700 800 0 0 {name=l31 sig_type=std_logic lab=NS1}
N 2600 710 2600 760 {}
N 2600 760 2600 870 {}
C {lab_wire.sym} 2600 740 0 0 {name=l32 sig_type=std_logic lab=NS2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 900 0 1 {name=MN1 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 900 0 0 {name=MN2 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 1700 900 1700 930 {}
N 1700 930 1700 1000 {}
N 2600 900 2600 930 {}
N 2600 930 2600 1000 {}
N 1740 900 1860 900 {}
N 1860 900 2560 900 {}
N 1700 590 1860 590 {}
N 1860 590 1860 900 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 740 0 0 {name=MNR L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
N 2100 710 2100 680 {}
N 2060 740 2040 740 {}
N 2040 740 2040 680 {}
N 2040 680 2100 680 {}
N 2100 680 2560 680 {}
C {lab_wire.sym} 2350 680 0 0 {name=l33 sig_type=std_logic lab=VCN}
N 2100 740 2200 740 {}
C {lab_pin.sym} 2200 740 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 830 2 0 {name=RCN W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
N 2100 770 2100 800 {}
C {lab_wire.sym} 2100 785 0 0 {name=l35 sig_type=std_logic lab=RCN}
N 2120 830 2160 830 {}
C {lab_pin.sym} 2160 830 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 2100 860 2100 875 {}
C {lab_pin.sym} 2100 875 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 2600 200 2800 200 {}
N 2800 200 3000 200 {}
C {capa.sym} 2800 260 0 0 {name=CWF2 m=1 value=10f}
N 2800 230 2800 200 {}
N 2800 290 2800 310 {}
C {lab_pin.sym} 2800 310 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 260 0 0 {name=CC1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3000 230 3000 200 {}
N 3000 290 3000 360 {}
N 3000 360 3300 360 {}
N 2600 760 2900 760 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 820 0 0 {name=CC2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2900 790 2900 760 {}
N 2900 850 2900 870 {}
C {lab_pin.sym} 2900 870 0 1 {name=l39 sig_type=std_logic lab=XC}
C {capa.sym} 3050 460 2 1 {name=CWGP m=1 value=10f}
N 3050 490 3050 520 {}
N 3050 430 3050 420 {}
C {lab_pin.sym} 3050 420 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {capa.sym} 3150 640 0 0 {name=CWGN m=1 value=10f}
N 3150 610 3150 580 {}
N 3150 670 3150 1000 {}
C {capa.sym} 1380 300 0 0 {name=CWF1 m=1 value=10f}
N 1380 270 1380 240 {}
N 1380 330 1380 350 {}
C {lab_pin.sym} 1380 350 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {W/L 12, degenerated, so fold imbalance
barely bends the transfer} 60 320 0 0 0.2 0.2 {}
T {as MA1} 640 340 0 0 0.2 0.2 {}
T {as MA1} 860 340 0 0 0.2 0.2 {}
T {as MA1} 1180 340 0 0 0.2 0.2 {}
T {16 kOhm between sources,
centre tap to the p-well} 80 470 0 0 0.2 0.2 {}
T {as RA1, RA2} 650 560 0 0 0.2 0.2 {}
T {split tails, 15 uA each (3x MTD),
L = 4 for output resistance,
8 um fingers as MTD} 340 800 0 0 0.2 0.2 {}
T {as MTA1, MTA2} 860 800 0 0 0.2 0.2 {}
T {tail reference, 5 uA} -120 780 0 0 0.2 0.2 {}
T {fold source, about 38 uA, 460 um2 for matching,
10 um fingers as MFD, so the ratio holds as drawn} 1400 60 0 0 0.2 0.2 {}
T {as MF1} 2710 60 0 0 0.2 0.2 {}
T {fold reference, 5 uA, three 10 um fingers} 2100 40 0 0 0.2 0.2 {}
T {fold cascode, wide
for low Vdsat} 1400 380 0 0 0.2 0.2 {}
T {as MC1} 2630 445 0 0 0.2 0.2 {}
T {replica of the class-AB pair,
so the fold is balanced} 1380 590 0 0 0.2 0.2 {}
T {replica of Mp at its current density} 2220 270 0 0 0.2 0.2 {}
T {own n-well, so VCP tracks Mp and
MC2, MF2 stay saturated at every corner} 2220 345 0 0 0.2 0.2 {}
T {fold mirror, L = 4, at the current
density of Mn, so GNR sits near GN} 1330 940 0 0 0.2 0.2 {}
T {as MN1} 2650 940 0 0 0.2 0.2 {}
T {mirror cascode} 1430 650 0 0 0.2 0.2 {}
T {as MN3} 2650 720 0 0 0.2 0.2 {}
T {VCN from 5 uA} 2240 700 0 0 0.2 0.2 {}
T {as MNR} 2210 790 0 0 0.2 0.2 {}
T {0.8 pF from XD, 60 degrees of X-loop
margin at ff_hot and ss_lowres} 3060 130 0 0 0.2 0.2 {}
T {as CC1, from XD into NS2} 2940 740 0 0 0.2 0.2 {}
T {wire estimates} 3000 680 0 0 0.2 0.2 {}
