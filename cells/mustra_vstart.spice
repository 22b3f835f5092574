.subckt mustra_vstart VDD VSS IN OUT FB IBIAS

* pin filter
* 250 kohm and 2 pF, a pole near 0.5 us. Another port's reset leaves a dip of about 20 mV ns
* on the pin, which reaches the filter output at a few tens of uV.
XRF IN FILTER VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCF FILTER VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bias mirror
XBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* tail
XTAIL0 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL3 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL4 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL6 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL7 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL8 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL9 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL10 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL11 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* input pair
XINP MIRROR FILTER TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
XINN OUT FB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1

* load mirror
XLOADD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLOADO OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* output decoupling
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire estimates
Ctail_wire TAIL VSS 5f
Cmirror_wire MIRROR VSS 5f
Cfilter_wire FILTER VSS 5f

.ends
