.subckt mustra_vstart VDD VSS IN OUT FB IBIAS

* pin filter
* 250 kohm and 2 pF, a pole near 0.3 MHz. Another port's reset leaves a dip of about 20 mV ns
* on the pin, which reaches the filter output as a few tens of uV.
XRF IN FILTER VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCF FILTER VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bias mirror, 3.1 uA from the bias block
XBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XFEED SINKBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSHIFTBIAS GATE IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 ; about 0.45 uA

* error amplifier
* a slow loop with its unity gain near 0.17 MHz only sets the level. The follower answers a
* reset alone, and the reset's dip moves the 2.5 pF node by a few tens of uV.
XINP MIRROR FILTER TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XINN SLOW FB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLOADD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XLOADS SLOW MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCSLOW SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* level shift up to the follower's gate
* the amplifier's output sits near 0.26 V, while the follower's gate needs about 1 V
XSHIFT VSS SLOW GATE VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* 1 pF holds the gate against the follower's own gate-source charge. Without it the output
* rang back 0.2 mV above its level 16 ns after a reset.
XCGATE GATE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output follower
* 25 uA, weak inversion, so that gm + gmb of about 0.6 mS returns cap and the copy from a
* reset's 7 mV dip to some 40 uV within 16 ns
XFOLLOW VDD GATE OUT VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1

* follower sink, 8 units of the 3.1 uA
XSINKD SINKBIAS SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK0 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK1 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK2 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK3 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK4 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK5 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK6 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSINK7 OUT SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* output decoupling
* keeps the comparator's and the reset switch's kicks to a few mV while the switch is open
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* wire estimates
Cfilter_wire FILTER VSS 5f
Ctail_wire TAIL VSS 5f
Cgate_wire GATE VSS 5f

.ends
