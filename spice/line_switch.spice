.subckt line_switch VDD VSS VREF EN EN_N IB ZI Z H HOLD HOLD_N RAMP RAMP_IN

* timer
XMTIMER_D IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 5 uA from the spare sink
XMTIMER RAMP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 1.3 uA into CTIMER
XCTIMER RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 $ 1 pF: the trip follows the old hold less about 10%
XMRESET RAMP EN_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties CTIMER within 10 ns of PD entry

* Schmitt trigger on the ramp: S falls at the trip
XMTRIP_P1 SP RAMP_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIP_P2 S RAMP_IN SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIP_N2 S RAMP_IN SN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIP_N1 SN RAMP_IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIP_PF VSS S SP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ std-Vt, off in power-down
XMTRIP_NF VDD S SN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* early detector on the ramp: P rises once H is up
XMEARLY_P PE_N RAMP_IN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up: P trips near 0.6 V, after H has settled
XMEARLY_N PE_N RAMP_IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-down
XMINVP_P P PE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVP_N P PE_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip chain
XMINV1_P A S VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINV1_N A S VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINV2_P A_N A VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINV2_N A_N A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINV3_P A2 A_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINV3_N A2 A_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park: lvt PMOS to VREF, on until P
XMPARK ZI P VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt park: carries the copies start-up current to VREF until P, 40 mV at 27 uA

* trip chain, second half
XMINV4_P A2_N A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINV4_N A2_N A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp control: P and not A2 and EN, slow to open
XMCL_PS CLS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA: the clamp opens in about 30 ns, so its charge goes to H
XMCL_P1 CL_N P CLS VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL_P2 CL_N A2_N CLS VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL_P3 CL_N EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL_N1 CL_N P CLA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL_N2 CLA A2_N CLB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL_N3 CLB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVC_P CL CL_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVC_N CL CL_N CLD VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVC_NS CLD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same for the NMOS gate
XMINVC_NP CL EN_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds CL low in power-down

* clamp, matched to the series gate
XMCLAMP_P ZI CL_N H VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to MSERIES_P
XMCLAMP_N ZI CL H VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to MSERIES_N

* soft series path: A and EN
XMWS_P1 WS_N A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWS_P2 WS_N EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWS_N1 WS_N A WSA VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 4: the soft path closes in a few ns, so it injects little
XMWS_N2 WSA EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVW_P WS WS_N VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 4, as MWS_N1
XMINVW_N WS WS_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSOFT_P ZW WS_N ZI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, small injection
XMSOFT_N ZW WS ZI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSOFT Z ZW VSS sky130_fd_pr__res_high_po_0p35 L=1.5 $ about 3.5 kohm, 4 to 6 kohm with the gate: the clamp and this path in series never fall below it

* delay A to B
XMDA_S DAS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA into CDA: about 40 ns from A to B at tt
XMDA_W DA A_N DAS VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA_R DA A_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDA DA VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF
XMINVDA_P B_N DA VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVDA_N B_N DA VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVB_P B B_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVB_N B B_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS bias for the slow edges
XMNB_S NBIAS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_D NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS bias for the slow edges

* series gate: B and EN, slow to close, fast to open
XMSS_P1 SS_N B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSS_P2 SS_N EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the series gate straight from EN, over about 1 ns
XMSS_N1 SS_N B SSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS_N2 SSA EN SSB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS_NS SSB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 uA: the series gate closes over about 100 ns
XMINVS_PS SSC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same for the NMOS gate
XMINVS_P SS SS_N SSC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVS_N SS SS_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the NMOS gate from EN
XMSERIES_P ZI SS_N Z VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt, 10 mV at 27 uA with V(Z) = 1.2 V at ss_cold
XMSERIES_N ZI SS Z VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, 8 mV at 27 uA with V(Z) = 0.6 V

* HOLD = EN and not B
XMH_P1 HOLD_N EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH_P2 HOLD_N B_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH_N1 HOLD_N EN HA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH_N2 HA B_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVH_P HOLD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVH_N HOLD HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWZI ZI VSS 25f $ wire estimate
CWZ Z VSS 25f $ wire estimate
.ends line_switch
