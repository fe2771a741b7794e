v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output mirror, XD and Z sides} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p_GN lab=GN}
C {iopin.sym} -400 -90 0 0 {name=p_XD lab=XD}
C {opin.sym} -400 -60 0 0 {name=p_DN lab=DN}
C {opin.sym} -400 -30 0 0 {name=p_DZN lab=DZN}
C {ipin.sym} -400 0 0 0 {name=p_CGN lab=CGN}
C {iopin.sym} -400 30 0 0 {name=p_Z lab=Z}
C {ipin.sym} -400 60 0 0 {name=p_VCNO lab=VCNO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=1.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {matched to MZN. About 0.12 V Vdsat at 30 uA,
small GN capacitance for bandwidth} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNC L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=XD}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=DN}
C {lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=VCNO}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cascode, low Vdsat for headroom} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MZN L=1.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=DZN}
C {lab_pin.sym} 1620 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as MN} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MZNC L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2420 30 0 1 {name=l14 sig_type=std_logic lab=DZN}
C {lab_pin.sym} 2380 0 0 0 {name=l15 sig_type=std_logic lab=CGN}
C {lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {regulated cascode, low Vdsat for Z headroom} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RCN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l17 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 0 270 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {VCNO replica, drops 0.25 V at 5 uA} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MNR L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 1 {name=l20 sig_type=std_logic lab=VCNO}
C {lab_pin.sym} 820 330 0 1 {name=l21 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=VCNO}
C {lab_pin.sym} 820 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {VCNO diode at the cascode current density at 25 uA} 740 360 0 0 0.2 0.2 {}
T {wire estimates} -60 600 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=CWXD m=1 value=20f}
C {lab_pin.sym} 0 670 0 1 {name=l24 sig_type=std_logic lab=XD}
C {lab_pin.sym} 0 730 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} 400 700 0 0 {name=CWZ m=1 value=30f}
C {lab_pin.sym} 400 670 0 1 {name=l26 sig_type=std_logic lab=Z}
C {lab_pin.sym} 400 730 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {capa.sym} 800 700 0 0 {name=CWDN m=1 value=10f}
C {lab_pin.sym} 800 670 0 1 {name=l28 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 730 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 700 0 0 {name=CWDZN m=1 value=10f}
C {lab_pin.sym} 1200 670 0 1 {name=l30 sig_type=std_logic lab=DZN}
C {lab_pin.sym} 1200 730 0 1 {name=l31 sig_type=std_logic lab=VSS}
