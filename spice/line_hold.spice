.subckt line_hold VDD VSS VREF Z H FB IS HOLD HOLD_N

* reference, cut off when the hold ends
XMEN NB HOLD_N IS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the 5 uA reference when the hold ends
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ reference diode, L = 4 for the mirrors below
XMNC PB NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA into MPB
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS reference, 2 uA

* input followers and their sinks
XRIN ZG Z VSS sky130_fd_pr__res_high_po_0p35 L=80 $ about 80 kohm: with CG it keeps the follower kicks off the line
XCG ZG VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ 0.2 pF
XMFZ VDD ZG ZS VSS sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ follower from Z, 36 um2 for about 0.9 mV sigma against MFH
XMFH VDD FB HS VSS sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matched to MFZ
XMSZ ZS NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA sink, L = 4 to match MSH
XMSH HS NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA sink

* tail and P pair
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 4 uA tail, wide for 0.3 V headroom at 1.2 V on 1.62 V
XMPZ GN ZS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=2 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ P pair in weak inversion, 60 um2 for about 1.4 mV sigma
XMPH DH HS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=2 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matched to MPZ
XMDH DH DH VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt mirror keeps GN low enough for the pair at 0.6 V
XMM GN DH VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror output

* floating class-AB control
XMIFP GP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA into the floating pair
XMIFN GN NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA out of it
XMFN GP VFN GN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating class-AB control
XMFP GN VFP GP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating class-AB control

* VFN stack
XMRS VFN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA for the VFN stack
XMRN2 VFN VFN RN1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of MFN
XMRN1 RN1 RN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MON at a quarter width

* VFP stack
XMRP1 RP1 RP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MOP at a quarter width
XMRP2 VFP VFP RP1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of MFP
XMRK VFP NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA for the VFP stack

* output
XMOP H GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ sources 30 uA at 1.2 V on 1.62 V
XMON H GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ sinks 30 uA at 0.6 V, about 5 uA idle
XCCP GP H sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 $ Miller, 0.45 pF
XCCN GN H sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 $ Miller, 0.45 pF

* parks
XMPKP GP HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks while the hold is off
XMPKB PB HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKN GN HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKR NB HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKH H HOLD_N VREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ H rests at VREF while off, so the buffer starts near the line
.ends line_hold
