v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XD clamp and gate parks for power-down} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p_VDD lab=VDD}
N -200 0 1300 0 {}
C {iopin.sym} -200 720 0 1 {name=p_VSS lab=VSS}
N -200 720 1300 720 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MPARK_GP L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 760 120 0 0 {name=MPARK_CGP L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {ipin.sym} -200 120 0 0 {name=p_EN lab=EN}
N -200 120 380 120 {}
N 740 120 700 120 {}
C {lab_pin.sym} 700 120 0 0 {name=l1 sig_type=std_logic lab=EN}
N 420 120 420 90 {}
N 420 90 420 0 {}
N 780 120 780 90 {}
N 780 90 780 0 {}
N 420 150 420 240 {}
N 420 240 1300 240 {}
C {iopin.sym} 1300 240 0 0 {name=p_GP lab=GP}
N 780 150 780 200 {}
N 780 200 1300 200 {}
C {iopin.sym} 1300 200 0 0 {name=p_CGP lab=CGP}
T {5 pF to within 10 mV of VDD in 0.26 us at
ss_cold. L = 0.5 because L = 0.15 leaks
57 nA at ff_hot} -160 150 0 0 0.2 0.2 {}
T {as MPARK_GP} 880 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 380 0 0 {name=MCLAMP L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {iopin.sym} -200 320 0 1 {name=p_VREF lab=VREF}
N -200 320 420 320 {}
N 420 320 420 350 {}
N 380 380 340 380 {}
C {lab_pin.sym} 340 380 0 0 {name=l2 sig_type=std_logic lab=EN}
N 420 380 520 380 {}
C {lab_pin.sym} 520 380 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 420 410 420 440 {}
N 420 440 1300 440 {}
C {iopin.sym} 1300 440 0 0 {name=p_XD lab=XD}
T {lvt, well on VDD. 4.8 kohm at ss_cold in power-down.
Off, 1.4 pA at ff_hot and 1.5 fF on XD} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MPARK_GN L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=MPARK_CGN L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {ipin.sym} -200 600 0 0 {name=p_EN_N lab=EN_N}
N -200 600 380 600 {}
N 740 600 700 600 {}
C {lab_pin.sym} 700 600 0 0 {name=l4 sig_type=std_logic lab=EN_N}
N 420 600 420 630 {}
N 420 630 420 720 {}
N 780 600 780 630 {}
N 780 630 780 720 {}
N 420 570 420 490 {}
N 420 490 1300 490 {}
C {iopin.sym} 1300 490 0 0 {name=p_GN lab=GN}
N 780 570 780 530 {}
N 780 530 1300 530 {}
C {iopin.sym} 1300 530 0 0 {name=p_CGN lab=CGN}
T {5 pF to within 10 mV of VSS in 0.08 us
at ss_cold, 8 pA off at ff_hot} -160 630 0 0 0.2 0.2 {}
T {as MPARK_GN} 820 640 0 0 0.2 0.2 {}
