.subckt mustra_buffer VDD VSS IN OUT IBIAS

* bias mirror
* lvt diode keeps the ibias pin at 0.66 V or more, clear of the bias sink's knee
XBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* tail, 12.5 uA, slews the 0.13 pF miller cap at about 95 mV/ns, twice the charge ramp
XTAIL0 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* input pair
* wide and in weak inversion, so that at 0.85 V and ss the tail keeps about 90 mV. It then
* runs short of current, but the loop still tracks within 2.5 mV.
* the wells sit at vdd on purpose. The body effect raises v_sg at low input, which keeps
* the drains clear of the nmos load down to 0.30 V at ff.
XINP X IN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XINN D FB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* feedback wire
* a metal resistor, so that the stability bench can open the loop at the pair's gate
RFB OUT FB sky130_fd_pr__res_generic_m1 w=0.5 l=1

* first stage load
* current density set so that x sits at the output gate voltage near 25 uA of sink
XLOADD D D VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XLOADX X D VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* output stage
* minimum length keeps its gate small against the miller cap, which sets how far dump
* falls when the fast current leaves
XSINK OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* 25 uA pull-up covers the slow current and the dump load at 50 mV/ns, and it keeps
* the sink near 23 uA in charge so that the second pole stays high
XPULL0 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL1 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL2 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* compensation
* about 8 kohm, near 1/gm of the sink in charge, so the zero stays in the left half plane
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=8
* 0.13 pF
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ramp feed-forward
* the same 0.13 pF from the input into the diode side of the load. On a ramp its current is
* mirrored onto x and carries the miller current, so the pair needs no input error to follow
* the charge. Bottom plate on in, where the integrating capacitor swamps its parasitic.
XCF D IN sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends
