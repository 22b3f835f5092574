.subckt mustra_comparator VDD VSS INP INN OUT IBIAS

* bias mirror
XBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* tail, 18.75 uA, three times the bias, for the speed of the a and b nodes on their drawn wiring
XTAIL0 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XTAIL1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* input pair
* 10 um2 in weak inversion, about 4 mV of pair offset sigma, with 0.6 V left for the tail at ss
XINP A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XINN B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* first stage load
* about 1 um2 each, small enough to keep a and b fast and large enough for about 7 mV of
* offset sigma over the whole comparator. The half-size cross pair doubles the gain without
* latching, so the stage leaves the 0.4 V overdrive of the charge quickly.
XDIOA A A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XDIOB B B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XCROSSA A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 ad=0.218 as=0.218 pd=2.08 ps=2.08 nf=1
XCROSSB B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 ad=0.218 as=0.218 pd=2.08 ps=2.08 nf=1

* hysteresis
* about 0.3 uA is steered into the side that holds the present decision, which moves the
* threshold by a few mV either way. A steered current holds the hysteresis more evenly over
* the corners than a cross-coupled ratio above one, whose latched state also slowed recovery.
XHYS H IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XHYSA A OUT H VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XHYSB B OUTB H VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* second stage
* twice the diode's width, so the branches carry more than the first stage's side current
* and slew the drawn wiring on second and p within the delay budget
XMIRB P B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMIRA SECOND A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XPDIO P P VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XPOUT SECOND P VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* output inverters
* the first one is short, because its gate is a large part of the load on second
XINV1N OUTB SECOND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XINV1P OUTB SECOND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XINV2N OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XINV2P OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends
