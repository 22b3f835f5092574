# Mustra

Mustra is the fine-time interpolator of the PTP timestamp unit in a SKY130 10G Ethernet PHY. It measures the interval from the rising edge of an asynchronous packet-start strobe (HIT) to the second following rising edge of the 250 MHz reference clock (CLK), 4 to 8 ns, and returns it as a 7-bit code with a 125 ps bin, one thirty-second of the clock period.

The interval is stretched by 32 in the analogue domain. A fast current of 50 uA charges a 1 pF cap_mim_m3_1 capacitor upward from VSTART (0.35 V) during the interval. A current 32 times smaller then discharges it while a counter runs on CLK, until a comparator sees VSTART again. Both currents flow at all times. Current-steering switches send each one either to the capacitor (CAP) or to a dump node (DUMP), which a two-stage Miller unity-gain buffer holds at the capacitor voltage, so a source switched onto CAP starts at the right drain voltage and no charge is shared when a ramp starts.

Two details keep the transfer straight. The buffer carries a replica of the fast current that leaves its output while the fast current is on CAP, so its output sink keeps the same current in every state and DUMP does not dip when the charge starts. The fast switches' gates are pulled down to an on-level VON from the bias block instead of to ground, so the switch on CAP stays saturated over the whole swing and the capacitance that the fast current charges does not change with the voltage.

A static 5-bit input, TRIM, sets the fast current to 120 + TRIM/2 unit currents, 0.39 % of the ratio a step, so that ports on one bias can be matched. TRIM = 16 gives the nominal 128 units, and every specification row is judged there.

```
 IREF --> bias --VGN,VCN,VCP--> core -------------------------------------------+
           |                    | 120 + TRIM/2 PMOS units - I_F -> steer ------+-> CAP | DUMP
           | IBUF, ICMP, VON,   |   4 NMOS units - I_S -> steer ---------------+-> CAP | DUMP
           | IVSTART            | reset switch CAP <- copy,    C = 1 pF         |
           |                    +----------- CAP ------------------ DUMP -------+
           +--> buffer (IN = CAP, OUT = FB = DUMP, replica of I_F steered off OUT in the charge)
           +--> comparator (CAP against the copy) --> COMP
           +--> copy of VSTART (pin filter, slow level loop, nfet follower) --> copy
 CLK, RST_N, HIT, COMP --> control logic --> CHG, DIS, RSTC_B --> drive (fast gates low at VON) --> switches
                                        +--> CODE[6:0], READY
```

Code-density or two-point calibration sets LSB = T / (MAX - MIN) and CUT = (MAX + MIN) / 2. The PHY captures its rising-edge count C_D at the clock edge where READY falls, and the hit time is t = C T - (CODE - MIN) LSB + T [CODE > CUT] with C = C_D - 1 - [CODE > CUT]. Code density gives MIN and MAX as fractional code positions, which are lower bin edges, so there CODE is taken at the middle of its bin (CODE + 1/2).

The datasheet, with every figure at every corner, is doc/datasheet.md.

## Results

The core (mirror arrays with the trim units, steering switches, reset switch and the MIM array), the buffer and the comparator are drawn by klayout.db scripts in `layout/` and simulated from their extractions in every whole-circuit figure below. The bias and the drive are simulated as schematics with junction areas and estimated wire loads, and the logic from its RTL through d_cosim. The DNL, INL and agreement rows come from the real-number model in `model/`, whose parameters the density and model benches take from block simulations of the same netlists at each corner. The ss_lowcap corner pairs slow devices at 1.62 V and -40 C with low MIM capacitance. Every row is judged at TRIM = 16.

The figures were printed by the whole sign-off of commit a0f223f, `signoff run` of the four configurations in `signoff/`, as `.ci/run` called them on a clean clone on 2026-12-21 with an empty HOME. The core, buffer and comparator configurations ended SIGNOFF PASS. The whole circuit ended SIGNOFF OPEN: every row was met except the memory row at ss_lowcap, which stands in `signoff/pending` (below). All four planted faults were caught. The run took 2285 s on 8 cores and 14,401 s of ngspice CPU.

| row | limit | tt | ss | ff | ss_lowcap | netlist | calibration | bench |
|---|---|---|---|---|---|---|---|---|
| good conversions of six | 6 | 6 | 6 | 6 | 6 | extracted | | conv |
| calibrated code error | 1 LSB at tt (5 mismatch samples), 2 LSB | 0.4 LSB, samples 0.4 to 0.8 LSB | 0.6 LSB | 0.4 LSB | 0.8 LSB | extracted | after | conv |
| bin width, T / (MAX - MIN) | 115 to 135 ps | 125 ps | 125 ps | 125 ps | 125 ps | extracted | before | conv |
| codes at 4.005 and 7.995 ns (MIN, MAX) | | 37, 69 | 37, 69 | 38, 70 | 37, 69 | extracted | before | conv |
| analogue stretch, slope between the end conversions | | 32.57 | 32.08 | 32.96 | 32.04 | extracted | before | conv |
| dead time, hit to READY, 8 ns charge | 340 ns | 304 ns | 304 ns | 308 ns | 304 ns | extracted | | conv |
| fast-to-slow ratio, sigma / mean | 1.2 % | 0.63 % | | | | extracted | before | mirror, 30 samples |
| buffer phase margin, worst load | 60 deg | 84.1 deg | 95.7 deg | 73.1 deg | 86.9 deg | extracted | | stability |
| buffer phase margin, discharge from CAP's peak | 60 deg at ff | 84.1 deg | 95.7 deg | 73.1 deg | 86.9 deg | extracted | | stability |
| buffer gain margin, worst load | | 13.1 dB | 11.6 dB | 14.7 dB | 11.0 dB | extracted | | stability |
| start-voltage copy's phase margin, worst load | 60 deg | 89.1 deg | 89.7 deg | 88.7 deg | 89.6 deg | schematic | | stability |
| buffer tracking error, 0.30 to 0.85 V | | 1.1 mV | 1.3 mV | 1.7 mV | 1.3 mV | extracted | | stability |
| DUMP less CAP 4 ns into the charge | | -5.1 mV | +5.3 mV | -15.8 mV | +1.7 mV | extracted | | stability |
| DUMP less CAP at the end of an 8 ns charge | | -16.2 mV | -5.3 mV | -23.9 mV | -6.1 mV | extracted | | stability |
| total power, 1.8 V, 27 C, one hit per us | 0.8 mW | 0.606 mW | | | | extracted | | power |
| input-referred time noise (stretch) | 20 ps | 9.9 ps | 9.2 ps | 10.5 ps | 9.2 ps | extracted | | noise, .noise estimate |
| CODE with the comparator input held | 127 | 127 | 127 | 127 | 127 | extracted | | held |
| discharge cycles before that abort | 3 | 3 | 3 | 3 | 3 | extracted | | held |
| READY rise after that abort | 60 ns | 28 ns | 28 ns | 28 ns | 28 ns | extracted | | held |
| \|DNL\|, code density of 20,000 hits | 0.5 LSB | 0.08 LSB | 0.06 LSB | 0.07 LSB | 0.07 LSB | model | after | density |
| \|INL\| (stretch) | 1 LSB, and 0.2 LSB (own row) | 0.08 LSB | 0.09 LSB | 0.11 LSB | 0.07 LSB | model | after | density |
| model against transistors, calibrated codes | 1 LSB | 0 LSB | 0.81 LSB | 1 LSB | 0.81 LSB | model, extracted | after | model |
| the same from the trip times | | 0.03 LSB | 0.02 LSB | 0.03 LSB | 0.04 LSB | model, extracted | after | model |
| start-up after a 1 us supply ramp | 20 us | 13.5 us | 13.5 us | 13.4 us | 13.2 us | extracted | | startup |
| discharge time off a straight line through six charges | 0.1 LSB | -0.018 to +0.011 LSB | -0.031 to +0.039 LSB | -0.022 to +0.019 LSB | -0.016 to +0.011 LSB | extracted | before | stretch |
| trimmed stretch's distance from 32 | 0.25 % | 0.10 %, samples 0.02 to 0.14 % | 0.05 % | 0.17 % | 0.08 % | extracted | | trim |
| chosen trim code | 1 to 30 | 12, samples 9 to 12 | 16 | 9 | 16 | extracted | | trim |
| trimmed stretch, simulated | | 32.03 | 31.99 | 32.06 | 32.03 | extracted | | trim |
| codes whose I_F does not exceed the previous code's | 0 | 0, every sample 0 | 0 | 0 | 0 | extracted | | trim |
| memory, spread over rest, 380 ns and the shortest spacing | 0.05 LSB | 0.015 LSB | 0.031 LSB | 0.039 LSB | 0.060 LSB, missed | extracted | before | hit_memory |
| memory, last two conversions of either train | 0.005 LSB | 0.001 LSB | 0.001 LSB | 0.0015 LSB | 0.001 LSB | extracted | before | hit_memory |
| trip shift, 3 x 35 fC out of VSTART before the hit | 0.1 LSB | +0.0013 LSB | +0.0011 LSB | | | extracted | before | pin_kick |
| trip shift, the same before the trip | 0.1 LSB | -0.0005 LSB | -0.0001 LSB | | | extracted | before | pin_kick |
| undisturbed conversions, after less before | 0.01 LSB | +0.0020 LSB | +0.0018 LSB | | | extracted | before | pin_kick |
| logic outputs unknown after reset | 0 | 0 | | | | RTL | | logic (Icarus) |
| logic bench failures | 0 | 0 | | | | RTL and model | | logic (Icarus) |
| setup slack, slow and fast corners, 5 % derate | 0 ns | 0.377 ns | | | | routed logic | | flow |
| hold slack, the same | 0 ns | 0.213 ns | | | | routed logic | | flow |
| detailed-route violations | 0 | 0 | | | | routed logic | | flow |

The bias, the start-voltage copy and the drive are schematics with estimated wire loads, so signoff calls every whole-circuit row "met on the schematic". The memory, pin-kick and copy rows, the buffer's margin in the discharge from CAP's peak, and the held, start-up, line, INL and trim rows are the project's own.

The held rows hold the discharge abort on transistors, with the comparator input held 50 mV below VSTART, so that it never reports CAP above VSTART. The line rows and the INL row were printed as goals until every corner met them, and now gate the sign-off like the others.

The drawn blocks, each of which has no error in the kit's KLayout DRC deck or in Magic's full rules and matches its schematic in LVS (density and antenna rules are not run):

| block | size | devices | own rows, tt / ss / ff | configuration |
|---|---|---|---|---|
| core | 138.24 x 145.52 um, 20,116 um2 | 186, 18 ports | bin of the core alone 123.1 / 124.6 / 121.8 ps (115 to 135 ps) | signoff/mustra_core.toml |
| buffer | 3,833.8 um2 | 29 | phase margin with the drawn core on its output 84.1 / 95.7 / 73.1 deg (60 deg); supply current in idle and discharge less 13 bias units +1.0 / -1.5 / +2.9 uA (4 uA); static current of the replica switches with the fast dump gate at the on-level 0.0 / 0.0 / 0.80 uA (2 uA) | signoff/mustra_buffer.toml |
| comparator | 61.70 x 27.85 um, 1,718 um2 | 25 | fall delay at 1.56 mV/ns 8.0 / 8.3 / 9.4 ns (10 ns), hysteresis 3.3 / 2.8 / 4.1 mV (1 to 10 mV) | signoff/mustra_comparator.toml |

The buffer's rows other than the phase margin come from its own supply at the operating point of each load (buffer loop bench, sign-off of commit a0f223f). Its bias pin sets 13 units of current in every state (the diode, the tail's 3, the pull-up's 7 and the replica's 2 feeds), 6.32 uA each at ff, and the buffer drew 85.0 uA idle, 146.2 uA in the charge and 84.7 uA in the discharge there. The charge adds the replica sink, 61.2 uA at ff and 51.2 uA at ss, which runs short of its 11 units by design and so is not held to them. With the fast dump gate at the on-level, 0.54 V at ff, the replica switches' inverter conducts 0.80 uA and the supply switch 70 pA (schematic operating point), so the circuit was left as it is.

The plots are made from the GDS by `make layout-png`.

![drawn core](doc/mustra_core_layout.png)

![drawn buffer](doc/mustra_buffer_layout.png)

![drawn comparator](doc/mustra_comparator_layout.png)

The power figure combines 0.359 mW of analogue power from a 2 us whole-circuit run, 0.169 mW of logic power when idle and 0.232 mW when counting (the logic synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists), weighted by the measured busy fraction of 0.210. The analogue part rose from 0.234 mW with the buffer's replica of the fast current and its larger pull-up and tail, the comparator's wider tail and second stage, and the on-level follower. The power bench keeps its own Yosys netlist, because it runs beside the flow and benches share no results.

### Linearity

The transfer used to bow, with both ends below the line through six charges and the middle above it. There were two causes. When the charge started, the fast current left DUMP and the buffer's output sink had to drop 50 uA, so DUMP dipped 92 mV and was still 32 mV below CAP 4 ns into the charge, and CAP's step when the fast current left it depended on the charge's length. The fast switch, with its gate at 0 V, left saturation near the top of the swing, so its source followed CAP and the capacitance that the fast current charged rose with the voltage. The buffer's replica sink and the fast gates' on-level mend both at their cause.

| figure | before | after | netlist | run |
|---|---|---|---|---|
| stretch bench, line departure, tt | -0.19 to +0.15 LSB | -0.053 to +0.044 LSB | extracted | before: core configuration, commit 1e7ec0b; after: whole circuit, commit f7ce955 |
| the same, ff | -0.28 to +0.23 LSB | -0.090 to +0.071 LSB | extracted | the same |
| DUMP less CAP 4 ns into the charge, tt / ff | -31.6 / -57.1 mV | -5.2 / -12.5 mV | extracted | sign-offs of commits 1e7ec0b and f7ce955 |
| CAP's step when the fast current leaves, after 4 ns less after 8 ns, tt | -3.0 mV | -1.4 mV | model parameters | model/params_tt.txt of commit 92ac7af and of commit f7ce955's sign-off |
| \|INL\|, model, tt / ss / ff / ss_lowcap | 0.31 / 0.09 / 0.45 / 0.12 LSB | 0.10 / 0.11 / 0.13 / 0.09 LSB | model | the same |
| mismatch samples within 1 LSB at tt | 29 of 30 (worst 1.2 LSB) | 30 of 30 (0.4 to 0.8 LSB) | extracted | `make mismatch` at commits 3b77d6f and 548127b |

A copy of the stretch bench with a 30 ps time step instead of 100 ps, run from a scratch configuration while the on-level was designed, read about 0.05 LSB less departure at tt than the 100 ps bench before the change, and within 0.01 LSB of it at tt and ff after the change. At the crossed corner of fast devices at 1.62 V and 85 C the departure read -0.146 to +0.116 LSB (doc/crossed-corners.md), outside 0.1 LSB. With the straighter slow current of the memory fix it reads -0.091 to +0.074 LSB (`signoff sim signoff/mustra.toml stretch --corner ff --at vdd=1.62`, commit 5f91734).

### Ratio trim

TRIM[4:0] sets I_F to 120 + TRIM/2 unit currents. The 120 base units and trim groups of 8, 4, 2 and 1 units and a half unit (two units in series) are spread over the common-centroid PMOS array. The base units and the 8-, 4- and 2-unit groups sit in point-symmetric pairs, so their centroids coincide, and the 1-unit group and the half unit can only be placed at the centre. Each group is switched by its gates, between VGP and VDD, so no switch sits in the fast path. At tt I_F runs from 46.6 uA at TRIM = 0 to 52.6 uA at TRIM = 31 in steps of 0.376 to 0.404 % (trim bench, sign-off of commit f7ce955).

The trim bench tabulates I_F over the 32 codes at an operating point with CAP held at 0.55 V, simulates the stretch at TRIM = 16 as the slope between a 4 ns and an 8 ns charge, scales it by each code's I_F, and confirms the code whose stretch lies nearest 32 with a second pair. Where that pair lies more than 0.2 % from 32, a third pair tries the code on the other side of 32, and the nearer of the two is kept. The stretch is the slope between the two charges, never one charge's ratio, which carries the switches' offsets. Its confirmed stretch lies within 0.12 % of the scaled one at every corner and sample. The bench took 57 to 102 s of analysis time with a 100 ps step, and 55 s at tt with its present 400 ps step.

![stretch against trim code at tt](doc/trim.png)

### One channel, the unit that the quad copies

The channel's analogue part is the level `cells/mustra_channel.spice`: its own bias block fed by a reference-current pin, its own copy of VSTART, the core, the buffer, the comparator and the drive. `mustra_top` is one channel fed from the IREF and VSTART pins with the single-channel logic, and its ports are unchanged. A quad of four ports on one reference copies the channel as it stands.

The reset switch returns CAP to the channel's copy of VSTART, and the comparator compares CAP against the same copy, so the charge that another port's reset takes from a shared pin no longer reaches the start level. The copy (`cells/mustra_vstart.spice`) filters the pin through 250 kohm and 2 pF, holds its level with a slow loop, and answers the channel's own reset with a 25 uA nfet follower. It draws about 35 uA and raises the total power at tt from 0.541 to 0.606 mW (power bench, sign-off of commit 98cf590). The pin-kick bench takes three ports' reset charge, 105 fC in about 1 ns, out of the VSTART pin while the channel converts 7.995 ns intervals in a train, and compares each disturbed conversion with undisturbed ones before and after it in the same deck.

| figure | limit | before, tt / ss | after, tt / ss | run |
|---|---|---|---|---|
| trip shift, charge taken in the nanosecond before the hit | 0.1 LSB | -0.951 / -0.934 LSB | +0.0015 / +0.0020 LSB | before: parent design; after: commit 4792a67 |
| trip shift, charge taken a few ns before the trip | 0.1 LSB | +0.320 / +0.379 LSB | -0.0003 / -0.0008 LSB | the same |
| undisturbed conversions, after less before | 0.01 LSB | +0.008 / +0.018 LSB | +0.001 / -0.004 LSB | the same |
| copy's phase margin, worst load | 60 deg | | 89.1 / 89.7 deg | stability bench, sign-off of commit 98cf590 |

The figures above come from the whole-circuit version of the bench. The bench now drives the channel from a clockless stand-in for the logic, which reads +0.0014 / +0.0011 LSB and -0.0004 / -0.0004 LSB for the two shifts at tt / ss (commit eab19a5, doc/simulation-cost.md). It took 749 s of ngspice CPU for both corners in the sign-off of commit 98cf590, about 80 % of the whole-circuit version's 467 and 470 s. 16 ns after the channel's own reset the copy still lies 64 uV (tt) to 100 uV (ss) from its later level, about 0.016 LSB at ss, which the memory rows below include.

### Memory between conversions

A conversion depended on the hits before it, because two circuits kicked the reference node VGN in every conversion and VGN, with the fast array's gate VGP behind it, took about a microsecond to recover. The on-level follower's sinks, near or in triode with their gates on VGN, pulled charge into it at each fast gate edge, and the slow cascode, in triode at the bottom of the swing, let the slow units' drain follow CAP. The follower's sinks now have a diode of their own (VGS) and VGN a 2.1 pF capacitor in place of their gates, and a shorter VCN diode keeps the slow cascode saturated over most of the swing. The slow current is 1 % lower at tt for it, and the transfer is straighter, because the slow current no longer follows CAP: the line departure reads -0.015 to +0.012 LSB at tt and -0.033 to +0.025 LSB at ff, against -0.053 to +0.044 and -0.090 to +0.071 LSB before (stretch bench, commit 19959bd). doc/notes/hit-memory.md has the records.

The hit_memory bench converts a 5.6 ns interval on the whole circuit from the operating point, in a train at 380 ns and in a train at the shortest spacing (each hit in the first clock cycle after READY rises), and gives the spread of the trip time after the hit over the three, as a shift over the period.

| figure | limit | before, tt / ss | after, tt / ss | run |
|---|---|---|---|---|
| spread over rest, 380 ns and the shortest spacing | 0.05 LSB | 0.072 / 0.195 LSB | 0.031 / 0.050 LSB | before: commit d5aef2d, 400 ps step; after: commit 19959bd |
| first conversion less the 380 ns train | | -0.036 / -0.076 LSB | -0.016 / 0.000 LSB | the same |
| shortest train less the 380 ns train | | +0.036 / +0.119 LSB | +0.015 / +0.050 LSB | the same |
| last two conversions of either train | 0.005 LSB | 0.002 / 0.006 LSB | 0.001 / 0.001 LSB | the same |

The before runs stopped with a time step too small at their last time point, after every measure had been taken. The after figures are the memory fix alone, before the channel's copy of VSTART was merged. On the merged channel the spread reads 0.026 LSB at tt and 0.044 LSB at ss (hit_memory deck of commit e973629, one `signoff sim` each), 0.047 LSB at ff and 0.0665 LSB at ss_lowcap (commit 69b5aec). With the buffer's larger compensation capacitors it reads 0.015, 0.031, 0.039 and 0.060 LSB at tt, ss, ff and ss_lowcap (sign-off of commit a0f223f), so the row is missed at ss_lowcap and stands in `signoff/pending` with its attempts. At ss_lowcap the 380 ns train itself steps by 0.027 LSB between its second and third conversions, where the trip moves across a clock edge and the reset starts a cycle later, with CAP a few mV further below the start level. What is left comes at the shortest spacing, where a hit arrives 18 ns after the reset began, and from that reset timing. Each whole-circuit run takes 560 to 730 s of ngspice CPU.

### Model, logic and flow

The density and model benches each simulate the currents on CAP against its voltage, the capacitance on CAP in charge and in discharge, the comparator's thresholds and delays against the input slope, and the steering edges with the charge they leave on CAP, and write the model's parameters. The density bench puts 20,000 hits uniform in phase through the model for code density. The model bench converts the six intervals of the conv bench in the model and on transistors. The two share no results, so the comparator-tail fault reruns only the density bench. The model's trip times lie within 0.06 of a code of the transistors' at every corner. A whole code differs by one at ss, where the 7.2 ns conversion trips close to a clock edge, and MAX differs by one at ff and ss_lowcap. The model runs with the RTL of the logic in Icarus, and the self-checking logic bench (`tests/rtl/mustra_logic_tb.sv`) sweeps the hit in 1 ps steps across both clock edges, drops hits into every state, holds and sticks the comparator, resets in every state, and checks every timestamp against the hit within 1 LSB. The control logic goes through the kit's stock OpenROAD flow (`flow/`) at sky130_fd_sc_hd's ss 100 C 1.60 V and ff -40 C 1.95 V corners with a 5 % derate, to 1,294 um2 of cells on a 70 x 70 um die. The flow's own LVS step fails as installed and is left out.

The whole codes of MAX - MIN can only read 121, 125 or 129 ps, so the conv bench also prints the analogue stretch of every conversion, the discharge time to the comparator's trip over the steered charge window, and the slope between the two end conversions.

### Faults, corners and mismatch

The planted faults are patches that the sign-off applies to a copy. The buffer's Miller capacitor drawn at a quarter of its area in the layout script must fail the buffer configuration's phase-margin row, and gave 26.6 to 50.1 deg there. The whole circuit's stability row would catch it too, but its bench runs at four corners and takes about 150 s of CPU a corner against the buffer bench's 100 s. A second hit-synchroniser stage ends the charge one clock edge late, which moves every timestamp by a period, and the logic bench reported 7628 failures. The comparator's tail devices drawn 0.75 um wide instead of 6 um in its layout script give a fall delay of 22.6 ns at tt, the model aborts the 4.0 and 4.8 ns conversions with CODE 127, and its code density read a DNL of 11.1 LSB at tt in a patched copy. In code density CODE 127 counts as a code of its own, because its hits lie inside the period. The core's layout fault opens a dummy's gate, which LVS catches.

Crossed corners (fast and hot at 1.62 V, slow and hot at 1.62 V, fast and cold at 1.98 V, and the passives against the transistors) are run outside CI by `make crossed`, and every locked row and trim row was met there (doc/crossed-corners.md). The stretch at TRIM = 16 spans 31.7 to 33.0 over those corners, and the trim chose codes 9 to 18. The comparator's bench runs there from its own configuration, and its fall delay reads 7.5 to 9.6 ns against the 10 ns row (crossed corners of commit 768ffcb). The stability bench was run there again on the circuit of commit 367dd0a, and the buffer's worst margin is 70.8 deg, with fast devices at 1.62 V and 85 C. The mismatch run of 30 samples at tt, `make mismatch`, is recorded in doc/mismatch.md. All 30 samples meet the 1 LSB limit of the calibrated error, with 0.4 to 0.8 LSB.

CI's cost is counted in ngspice CPU, not minutes, because a later machine may have two cores. `.ci/run` puts a counting ngspice (`scripts/cpu/ngspice`) first on PATH, and at its end prints every run's CPU summed by configuration and bench (`scripts/cpu_table.py`), beside the same table of the parent commit's CI (`doc/ci-cpu-reference.csv`, 15,640 s in 135 runs on commit 371b98d). The CI of commit 98cf590 took 14,730 s in 140 runs on the same machine, run the same way, 0.94 of the parent's, against an aim of 0.7. KLU, coarser steps where the figures held, a coarser tracking sweep and the Miller-cap fault on the buffer's own bench took the parent's benches to 0.71 of their CPU (11,146 s). The new hit_memory bench (2,835 s at four corners on the whole circuit) and pin-kick bench (749 s at two) took the rest. The CI of commit a0f223f, whose loop benches measure the buffer by double injection, took 14,401 s, 0.92 of the parent's. The record Simulation cost in doc/ has each lever's check and what is left.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this repository. `signoff run signoff/mustra.toml` runs the benches at the corners of the locked limits and of this configuration, and judges every row. `signoff/mustra_core.toml`, `signoff/mustra_buffer.toml` and `signoff/mustra_comparator.toml` hold each drawn block to DRC, LVS and its own row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, with its reason.

## Commands

The main job, the whole-circuit conversion at tt, prints the six codes and the figures made from them:

```
make convert
```

The GDS of the drawn blocks (core, buffer and comparator), and their plots:

```
make gds
make layout-png
```

The crossed corners and the 30-sample mismatch run, outside CI (about 25 minutes each with three and five jobs), each of which rewrites its record in doc/:

```
make crossed
make mismatch
```

The model's testbench, and 200,000 hits through the model at tt, which rewrites doc/density-sweep.md:

```
make model
make density-sweep
```

The logic bench with the reset test, and the OpenROAD flow of the logic with its figures:

```
make logic
make flow-figures
```

The datasheet's plots, from the tt folders of the density, model and trim benches (matplotlib, which CI does not need):

```
python3 scripts/datasheet_plots.py build/signoff/mustra/spec/density/tt build/signoff/mustra/spec/model/tt
python3 scripts/trim_plot.py build/signoff/mustra/spec/trim/tt
```

The tests (Python, Icarus and the whole sign-off of every configuration, run side by side), as CI runs them:

```
make test
```

`make convert` and `make test` each install the Python packages of requirements.txt (numpy, scipy, pytest) first, through `make setup`. `.ci/run` installs klayout from the registry where the kit's Python lacks it, and checks that ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with the flow scripts under FLOW_HOME, signoff and the sky130A kit are on the machine before it calls `make test`, which builds the GDS before the sign-off.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 250 MHz reference clock |
| RST_N | input | asynchronous reset of the logic, active low; sets CODE to 127 |
| HIT | input | packet-start strobe; its rising edge starts a conversion |
| IREF | input | 1.5625 uA reference current sunk by the IP |
| VSTART | input | start voltage, 0.35 V |
| CODE[6:0] | output | fine code, new at READY's rising edge; 127 flags an overflow or an aborted discharge |
| READY | output | falls at the edge that starts the discharge and rises when CODE is new |
| TRIM[4:0] | input, static | ratio trim, I_F = 120 + TRIM/2 unit currents, 0.39 % of the ratio a step, 16 nominal |

## Files

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit for each analogue block, `mustra_channel.spice`, which joins them into one channel's analogue part, and `mustra_top.spice`, which feeds one channel from the pins and adds the logic |
| `layout/` | the klayout.db scripts that draw the core, the buffer and the comparator, and the script that plots a drawn block |
| `rtl/` | control logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the real-number model of the analogue part, its testbench, and its typical parameters |
| `flow/` | configuration and constraints of the OpenROAD flow of the logic |
| `benches/` | ngspice decks of the conv, held, startup, mirror, stability, noise, power, stretch, trim and pin-kick benches, of the buffer's loop and the comparator on their own, the channel's blocks and the loop measurement that the stability and buffer loop decks share, and the block simulations of the density and model benches |
| `scripts/` | post-processing of the conversion bench and of the buffer's loop gain, calibration and code density, the density, model, trim, power and flow commands, the synthesis script, the datasheet's plots, the crossed-corner, mismatch and density-sweep records, and the counting ngspice (`scripts/cpu/ngspice`) with the table of CI's ngspice CPU that `.ci/run` prints (`scripts/cpu_table.py`) |
| `tests/` | Python tests, Icarus tests and the logic bench, and the planted faults |
| `requirements.txt` | the Python packages that the scripts and tests import, installed by `make setup` |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, buffer and comparator, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the crossed-corner, mismatch, density-sweep and simulation-cost records, the layout plots and notes on design failures met on the way |
