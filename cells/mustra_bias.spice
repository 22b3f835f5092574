.subckt mustra_bias VDD VSS IREF VGN VCN VCP IBUF ICMP VON IVSTART

* reference diode
* same 24 um2 unit as the core arrays
XR0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XR1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XR2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XR3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1

* vgn filter
* about 10 kohm into the gate load of the mirrors, a pole near 4 MHz on reference noise
XRF IREF VGN VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 2.1 pF in place of the follower sinks' gates, which moved to their own diode, so the pole stays
XCVGN0 VGN VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCVGN1 VGN VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* every sink below is made of unit fingers, because a wide device has another threshold
* and does not follow the unit ratio

* pmos feed for vcn
XNP0 PB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XNP1 PB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XNP2 PB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XNP3 PB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XPB0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPB1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPB3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPN0 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPN1 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPN2 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XPN3 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1

* vcn diode
* puts the slow units at about 0.28 V, which keeps the slow cascode saturated over most of the
* swing. At 0.37 V it sat in triode, the slow units' drain followed cap by about 50 mV, and
* their gate and wire capacitance carried that into vgn in every conversion. The slow current
* is 1 % lower here, because its units sit nearer their knee.
XVCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 nf=1

* vcp diode
* leaves the fast units 0.15 V and their cascodes 0.1 V over vdsat at ss with cap at 0.85 V
XNC0 VCP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XNC1 VCP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XNC2 VCP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XNC3 VCP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6 nf=1

* amplifier bias sinks, 16 units each
XIB0 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB1 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB2 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB3 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB4 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB5 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB6 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB7 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB8 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB9 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB10 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB11 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB12 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB13 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB14 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIB15 IBUF VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC0 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC1 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC2 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC3 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC4 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC5 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC6 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC7 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC8 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC9 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC10 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC11 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC12 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC13 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC14 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIC15 ICMP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1

* start-voltage copy bias sink, 8 units
XIV0 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV1 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV2 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV3 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV4 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV5 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV6 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XIV7 IVSTART VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1

* fast switch on-level
* one nfet v_gs below a copy of vcp, so it tracks the corner: near 0 V at ss, where the fast
* switch is saturated already, and 0.23 V at tt and 0.54 V at ff, where a gate at 0 V would let
* the switch enter triode near the top of the swing
XVON VDD VCPR VON VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; wide for a low output resistance

* follower gate from its own vcp diode
* on vcp itself, the follower's gate capacitance carried each step on von to the cascode gates
XVR0 VCPR VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVR1 VCPR VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVR2 VCPR VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVR3 VCPR VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVCPR VCPR VCPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6 nf=1
XCVCPR VCPR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* follower sink, 16 units
* on a diode of its own, because at ss and tt the sinks sit in or near triode, and each fast
* gate edge that lifts von pulled charge into vgn through their gates, which vgn then held
* for microseconds as a memory between conversions
XVSP0 VGS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XVSP1 VGS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XVSP2 VGS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XVSP3 VGS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XVSD0 VGS VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVSD1 VGS VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVSD2 VGS VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVSD3 VGS VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS0 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS1 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS2 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS3 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS4 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS5 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS6 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS7 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS8 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS9 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS10 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS11 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS12 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS13 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS14 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XVS15 VON VGS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1

* von decoupling
* about 1.7 pF, so a falling fast gate lifts von by about 10 mV
XCVON0 VON VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVON1 VON VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
