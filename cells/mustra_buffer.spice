.subckt mustra_buffer VDD VSS IN OUT FB IBIAS FDUMP_B

* bias mirror
* lvt diode keeps the ibias pin at 0.66 V or more, clear of the bias sink's knee
XBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* tail, 18.75 uA. It slews the 0.2 pF miller cap at about 90 mV/ns, and the load diode is
* fast enough that the ramp feed-forward has settled well before a 4 ns charge ends
XTAIL0 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XTAIL2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* input pair
* wide and in weak inversion, so that at 0.85 V and ss the tail keeps some headroom. It then
* runs short of current, but the loop still tracks within 2.5 mV.
* the wells sit at vdd on purpose. The body effect raises v_sg at low input, which keeps
* the drains clear of the nmos load down to 0.30 V at ff.
XINP X IN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XINN D FB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* first stage load
* current density set so that x sits near the gate voltage that the output sink needs
XLOADD D D VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XLOADX X D VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* output stage
* minimum length keeps its gate small against the miller cap, which sets how far dump
* falls when the fast current leaves
XSINK OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* 44 uA pull-up covers the slow current and the dump load at 50 mV/ns, and it keeps
* the sink near 25 uA in charge so that the second pole stays high
XPULL0 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL1 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL2 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL4 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL5 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPULL6 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* compensation
* about 8 kohm, near 1/gm of the sink in charge, so the zero stays in the left half plane
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=8
* 0.2 pF. The feedback gate (xinn) is a large part of out's load and holds the output pole
* down, so the cap is sized with that gate on out.
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ramp feed-forward
* the same 0.2 pF from the input into the diode side of the load. On a ramp its current is
* mirrored onto x and carries the miller current, so the pair needs no input error to follow
* the charge. Bottom plate on in, where the integrating capacitor swamps its parasitic.
XCF D IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* fast current replica
* 11 units, about 62 uA at tt, leave out while the fast current is on cap: the fast current
* itself and the 17 uA that dump's own load draws on the charge ramp, so that xsink keeps
* its current in every state and x need not move
XFEED0 REPLICA IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XREPLICA REPLICA REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP0 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP1 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP2 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP3 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP4 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP5 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP6 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP7 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP8 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP9 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XSTEP10 SINK REPLICA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* cascode, so that the steering node stays small
XFEED1 CASCODE IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCASBIAS CASCODE CASCODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCAS STEER CASCODE SINK VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* replica steering
* the supply side switches on as the fast current leaves dump and the out side goes off one
* inverter later. Both full on at once would tie vdd to out, so the supply switch is long
* and weak, and steer sits near out's own level.
XDUMPP DUMP_ON FDUMP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XDUMPN DUMP_ON FDUMP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTOOUT OUT DUMP_ON STEER VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XTOSUPPLY VDD FDUMP_B STEER VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1

.ends
