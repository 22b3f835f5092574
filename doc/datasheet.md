# Mustra datasheet

Mustra is the fine-time interpolator of the PTP timestamp unit in a SKY130 10G Ethernet PHY. It measures the interval from the rising edge of an asynchronous packet-start strobe (HIT) to the second following rising edge of the 250 MHz reference clock (CLK). The interval lies between 4 and 8 ns and is returned as a 7-bit code with a 125 ps bin, one thirty-second of the clock period. Timestamps are compared across ports, so the design holds gain and offset matching ahead of speed.

The interval is stretched by 32 on a MIM capacitor. A fast current of 50 uA charges CAP from VSTART during the interval, and a current 32 times smaller then discharges it while a 7-bit counter runs on CLK, until the comparator sees VSTART again. Both currents flow at all times and are steered either onto CAP or into a dump node that a unity-gain buffer holds at the CAP voltage, so no charge is shared when a ramp starts. The buffer's output sink keeps the same current in every state, because a replica of the fast current leaves its output while the fast current is on CAP, and the fast switches' gates are pulled down to an on-level that keeps the switch on CAP saturated over the swing. A static trim input sets the ratio of the two currents in steps of 0.39 %, so that ports on one bias can be matched.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 250 MHz reference clock |
| RST_N | input | asynchronous reset of the logic, active low; sets CODE to 127 |
| HIT | input | packet-start strobe; its rising edge starts a conversion |
| IREF | input | 1.5625 uA reference current, sunk by the IP |
| VSTART | input | start voltage, 0.35 V |
| CODE[6:0] | output | fine code, new at the rising edge of READY; 127 flags an overflow or an aborted discharge |
| READY | output | falls at the CLK edge that starts the discharge and rises when CODE is new |
| TRIM[4:0] | input, static | ratio trim, I_F = 120 + TRIM/2 unit currents, 16 nominal |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 250 | | MHz |
| IREF | | 1.5625 | | uA |
| VSTART | | 0.35 | | V |
| interval, HIT to the second following rising CLK edge | 4 | | 8 | ns |
| TRIM | 0 | 16 | 31 | |

The corners of every figure below are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and capacitors), ff (1.98 V, 85 C, low resistors and capacitors) and ss_lowcap (slow devices at 1.62 V and -40 C with low MIM capacitance, which gives the largest swing on CAP).

## Conversion

A rising edge on HIT sets the hit flip-flop, which steers the fast current onto CAP at once. The hit is synchronised to CLK by two flip-flops, and at the second rising CLK edge after the hit the fast current returns to the dump node, the slow current is steered onto CAP and the counter starts. READY falls at that edge. The PHY captures its own rising-edge count C_D there, and this is the only timing decision taken on the hit. When the synchronised comparator reports CAP below VSTART, after it has reported CAP above VSTART in the same discharge, the counter value becomes CODE. CAP is then reset to VSTART for four cycles, and READY rises with the new CODE. CODE must be taken at the rising edge of READY, because READY stays high with the old CODE through the charge.

Hits that arrive between the fall and the rise of READY are lost and give no READY edge. The counter saturates at 127, which ends the discharge with CODE = 127. A comparator that does not report CAP above VSTART within the first three discharge cycles aborts the conversion with CODE = 127, so CAP is never pulled far below VSTART. After RST_N, CODE is 127 until the first conversion ends.

## Calibration

The code of a hit just before a rising CLK edge is MIN (an interval of one period), and that of a hit just after one is MAX (two periods). Calibration sets LSB = T / (MAX - MIN) and CUT = (MAX + MIN) / 2. The hit time is

t = C T - (CODE - MIN) LSB + T [CODE > CUT], with C = C_D - 1 - [CODE > CUT],

where C is the count of the rising edge nearest the hit, so the fine part is the hit's signed offset from that edge and both sides of CUT give the same t.

MIN and MAX can be found in two ways. In the field and in the model, code density over hits uniform in phase gives them as fractional code positions from the counts of the two end codes, MIN + 1 - n_MIN/n and MAX + n_MAX/n, with n the mean count of a whole code. These positions are lower bin edges, so CODE is taken at the middle of its bin (CODE + 1/2) in the timestamp. On transistors, one conversion just inside each end of the period (4.005 and 7.995 ns) gives whole-code MIN and MAX, where the half cancels.

## Electrical characteristics

Every figure is tagged with the netlist it comes from (model, schematic or extracted) and with whether it is taken before or after calibration. "Extracted" means the whole circuit or block with the core, the buffer and the comparator extracted from their layouts, and the bias and drive as schematics with junction areas and wire estimates. The logic takes part through its RTL. "Model" is the real-number model, whose parameters come from block simulations of the same netlists at the same corner. Every figure is taken at TRIM = 16. The table's figures were printed by the sign-off of commit a0f223f, run by `.ci/run` on a clean clone on 2026-12-21. The bias, the start-voltage copy and the drive are schematics. The paragraphs below and the later sections name their own runs, several of them earlier commits.

| parameter | limit | tt | ss | ff | ss_lowcap | netlist | calibration |
|---|---|---|---|---|---|---|---|
| codes at 4.005 and 7.995 ns (MIN, MAX) | | 37, 69 | 37, 69 | 38, 70 | 37, 69 | extracted | before |
| bin width, T / (MAX - MIN) | 115 to 135 ps | 125 ps | 125 ps | 125 ps | 125 ps | extracted | before |
| analogue stretch, slope between the end conversions | | 32.57 | 32.08 | 32.96 | 32.04 | extracted | before |
| calibrated code error, intervals 4.8 to 7.2 ns | 1 LSB at tt, 2 LSB | 0.4 LSB | 0.6 LSB | 0.4 LSB | 0.8 LSB | extracted | after |
| the same, 5 mismatch samples | 1 LSB | 0.4 to 0.8 LSB | | | | extracted | after |
| fast-to-slow current ratio, sigma / mean, 30 mismatch samples | 1.2 % | 0.63 % | | | | extracted | before |
| discharge time off a straight line through six charges from 4 to 8 ns | 0.1 LSB (own row) | -0.018 to +0.011 LSB | -0.031 to +0.039 LSB | -0.022 to +0.019 LSB | -0.016 to +0.011 LSB | extracted | before |
| MIN, MAX from code density, 20,000 hits | | 37.52, 69.36 | 37.28, 68.72 | 37.89, 70.01 | 37.19, 68.45 | model | before |
| LSB from code density | | 125.6 ps | 127.2 ps | 124.6 ps | 127.9 ps | model | after |
| \|DNL\| | 0.5 LSB | 0.08 LSB | 0.06 LSB | 0.07 LSB | 0.07 LSB | model | after |
| \|INL\| (stretch) | 1 LSB, and 0.2 LSB (own row) | 0.08 LSB | 0.09 LSB | 0.11 LSB | 0.07 LSB | model | after |
| model against transistors, worst calibrated code difference | 1 LSB | 0 LSB | 0.81 LSB | 1 LSB | 0.81 LSB | model, extracted | after |
| the same from the trip times, as fractions of a code | | 0.03 LSB | 0.02 LSB | 0.03 LSB | 0.04 LSB | model, extracted | after |
| dead time, HIT to READY, 8 ns charge | 340 ns | 304 ns | 304 ns | 308 ns | 304 ns | extracted | |
| CAP peak, 8 ns charge | | 0.646 V | 0.610 V | 0.686 V | 0.679 V | extracted | |
| input-referred rms time noise (stretch), .noise estimate | 20 ps | 9.9 ps | 9.2 ps | 10.5 ps | 9.2 ps | extracted | |
| buffer phase margin, worst of idle, charge and discharge | 60 deg | 84.1 deg | 95.7 deg | 73.1 deg | 86.9 deg | extracted | |
| buffer phase margin, discharge from CAP's peak | 60 deg at ff (own row) | 84.1 deg | 95.7 deg | 73.1 deg | 86.9 deg | extracted | |
| buffer gain margin, worst load | | 13.1 dB | 11.6 dB | 14.7 dB | 11.0 dB | extracted | |
| buffer tracking error, 0.30 to 0.85 V | | 1.1 mV | 1.3 mV | 1.7 mV | 1.3 mV | extracted | |
| DUMP less CAP 4 ns into the charge | | -5.1 mV | +5.3 mV | -15.8 mV | +1.7 mV | extracted | |
| DUMP less CAP at the end of an 8 ns charge | | -16.2 mV | -5.3 mV | -23.9 mV | -6.1 mV | extracted | |
| comparator fall delay at 1.56 mV/ns, on the bias block | 10 ns (own row) | 8.0 ns | 8.3 ns | 9.4 ns | | extracted comparator | |
| comparator hysteresis | 1 to 10 mV (own row) | 3.3 mV | 2.8 mV | 4.1 mV | | extracted comparator | |
| start-up, nodes within 1 mV after a 1 us supply ramp | 20 us (own row) | 13.5 us | 13.5 us | 13.4 us | 13.2 us | extracted | |
| CODE after a discharge with the comparator held low | 127 | 127 | 127 | 127 | 127 | extracted | |
| READY back after that abort | | 28 ns | 28 ns | 28 ns | 28 ns | extracted | |
| total power, 1.8 V, 27 C, one hit per us | 0.8 mW | 0.606 mW | | | | extracted | |

The calibrated code error uses whole-code MIN and MAX from the two end conversions of the same run, and the four intervals at 4.8, 5.6, 6.4 and 7.2 ns, each placed so that the quantisation of MIN and MAX costs at most 0.85 LSB on an ideal converter. The model and the transistors agree on the analogue trip time within 0.06 of a code at every corner. A whole code can still differ by one where a trip falls close to a clock edge, which is why the agreement reads 1 LSB at ss (the 5.6 and 7.2 ns conversions give 50 and 63 in the model and 49 and 62 on transistors) and about 0.8 LSB at ff and ss_lowcap, where MAX differs by one.

The buffer's loop is measured closed, on the channel's blocks with the drive at static logic levels, by a voltage and then a current injected at its feedback gate, so that the gate's load stays on DUMP. Its phase margin is the worst over idle with the reset switch closed, four CAP levels of the charge from the copy of VSTART to the peak of an 8 ns charge, and four levels of the discharge from that peak to 10 ns of discharge slope below the copy. The discharge from the peak has the least margin at every corner, and the crossover there lies at 92, 105, 82 and 109 MHz at tt, ss, ff and ss_lowcap. At ff, 1.62 V and 85 C, a crossed corner, the margin is 70.8 deg (`make crossed` on the circuit of commit 367dd0a, doc/crossed-corners.md).

The comparator's rows come from its own configuration, where the drawn comparator runs on the bias block and its input ramps at the discharge slope. Its delay is taken from the crossing of its falling threshold, as the model takes it. Measured from the crossing of VSTART instead it reads 8.2, 7.8 and 10.3 ns at tt, ss and ff.

With code density, CODE = 127 counts as a code of its own. Its hits lie inside the period, so a converter that folds part of the period into it shows a wide code and fails the DNL limit. No hit gave 127 at any corner.

A longer sweep of the hit phase, 200,000 hits in five records at tt through the model with the parameters of the sign-off of commit f7ce955 (`make density-sweep`, doc/density-sweep.md), gave |DNL| 0.04 LSB and |INL| 0.10 LSB pooled, with the INL of single 40,000-hit records between 0.06 and 0.31 LSB, and a worst calibrated timestamp error of 0.59 LSB.

The model's main parameters at tt, from model/params_tt.txt of the sign-off of commit f7ce955, are I_F = 49.74 uA, I_S = 1.546 uA (ratio 32.18), a capacitance on CAP of 1.33 pF, a comparator offset of 1.39 mV with 3.46 mV of hysteresis, and comparator delays of 8.8 ns at the discharge slope and 2.7 ns at the charge slope. model/README.md lists every parameter and the block simulation that gives it.

## Linearity

Two mechanisms bowed the transfer, and both are mended where they arise. When the charge starts the fast current leaves DUMP. A replica of it, inside the buffer, leaves the buffer's output at the same time, so the output sink keeps its current and DUMP does not dip. Before, DUMP dipped by 92 mV and CAP's step when the fast current left it depended on the charge's length. The fast switch's gate is pulled down to VON, one V_GS below a copy of the cascode bias (about 0 V at ss, 0.23 V at tt and 0.54 V at ff), instead of to ground. The switch on CAP then stays saturated over the swing, and the capacitance that the fast current charges no longer rises with the voltage.

| figure | before (sign-off of commit 1e7ec0b) | after (sign-off of commit f7ce955) | netlist |
|---|---|---|---|
| discharge time off a straight line, tt | -0.19 to +0.15 LSB | -0.053 to +0.044 LSB | extracted |
| the same, ff | -0.28 to +0.23 LSB | -0.090 to +0.071 LSB | extracted |
| DUMP less CAP 4 ns into the charge, tt / ff | -31.6 / -57.1 mV | -5.2 / -12.5 mV | extracted |
| \|INL\|, tt / ss / ff / ss_lowcap | 0.31 / 0.09 / 0.45 / 0.12 LSB | 0.10 / 0.11 / 0.13 / 0.09 LSB | model |

Before the change the line departure was taken in the core's configuration, which simulated the buffer's schematic; after it, in the whole circuit with every drawn block extracted. Over 30 mismatch samples at tt every calibrated error now lies within 1 LSB, 0.4 to 0.8 LSB, where one sample read 1.2 LSB before (doc/mismatch.md). At the crossed corner of fast devices at 1.62 V and 85 C the line departure reads -0.146 to +0.116 LSB (doc/crossed-corners.md).

## Memory between conversions

Each conversion disturbs the reference node VGN and the fast array's gate VGP, which recover over about a microsecond, so a conversion depends slightly on the hits before it. Packets arrive at random spacing, so this is a random error that calibration cannot remove. The hit_memory bench converts one 5.6 ns interval on the whole circuit and gives its trip time after the hit as a shift over the period, in LSB. The first conversion starts from the operating point (infinite rest), a train at 380 ns follows, and then a train at the shortest spacing, in which each hit comes in the first clock cycle after READY rises (228 ns at tt). Each train runs until its last two conversions agree within 0.005 LSB, and the spread of the three is held to 0.05 LSB.

| figure | before, tt | before, ss | after, tt | after, ss | netlist | calibration |
|---|---|---|---|---|---|---|
| first conversion less the 380 ns train | -0.036 LSB | -0.076 LSB | -0.016 LSB | 0.000 LSB | extracted | before |
| shortest train less the 380 ns train | +0.036 LSB | +0.119 LSB | +0.015 LSB | +0.050 LSB | extracted | before |
| spread, max less min (0.05 LSB) | 0.072 LSB | 0.195 LSB | 0.031 LSB | 0.050 LSB | extracted | before |

Before is the design as it stood at commit d5aef2d, run with a 400 ps maximum step. Those runs stopped with a time step too small at their last time point, after every measure had been taken, so `signoff sim` did not judge them. After is commit 19959bd with the bench's 100 ps step (`signoff sim signoff/mustra.toml hit_memory`). With the 400 ps step the design after the change read 0.029 LSB at tt and 0.050 LSB at ss (commit 509185b, the same caveat), so the step does not explain the change. The memory came from two kicks into VGN. The on-level follower's sinks sat near or in triode with their gates on VGN, and each fast gate edge that lifted VON pulled charge into VGN through them. The slow cascode sat in triode at the bottom of the swing, so the slow units' drain followed CAP by about 50 mV and carried charge into VGN for the whole discharge. The follower's sinks now have a diode of their own, and the VCN diode keeps the slow cascode saturated over most of the swing. At ff the spread was 0.038 LSB (commit 79548d6). Those figures are the memory fix alone. On the merged channel, with its own copy of VSTART, the spread reads 0.026 LSB at tt, 0.044 LSB at ss (commit e973629), 0.047 LSB at ff and 0.0665 LSB at ss_lowcap (commit 69b5aec), each with both trains settled within 0.00125 LSB. With the buffer's larger compensation capacitors it reads 0.015, 0.031, 0.039 and 0.060 LSB (sign-off of commit a0f223f). The row is missed at ss_lowcap and stands in the pending list. What is left appears at the shortest spacing, where a hit comes 18 ns after the reset began, and where a trip moves across a clock edge so that the reset starts a cycle later, as the 380 ns train shows at ss_lowcap with a step of 0.027 LSB between its second and third conversions.

## Ratio trim

TRIM[4:0] sets the fast current to 120 + TRIM/2 unit currents, from trim groups of 8, 4, 2 and 1 units and a half unit (two units in series) beside 120 base units in the common-centroid array. Each group is switched by its gates, so no switch sits in the fast path. At tt I_F runs from 46.6 uA at TRIM = 0 to 52.6 uA at TRIM = 31, with steps of 0.376 to 0.404 % of the nominal current, and every code's current exceeds the last at every corner and sample.

The trim bench finds the code whose stretch lies nearest 32. The stretch is the slope of the discharge time against the charge window between a 4 ns and an 8 ns charge, as the bin takes it. The stretches at TRIM = 16 and at the chosen code are simulated, and those at the other codes are the one at 16 scaled by each code's fast current from an operating-point table.

| corner | stretch at 16 | stretch at 0 | stretch at 31 | chosen code | trimmed stretch | residual |
|---|---|---|---|---|---|---|
| tt | 32.51 | 30.48 | 34.41 | 12 | 32.02 | +0.05 % |
| ss | 32.06 | 30.06 | 33.93 | 16 | 32.06 | +0.18 % |
| ff | 32.85 | 30.80 | 34.77 | 9 | 31.99 | -0.04 % |
| ss_lowcap | 32.00 | 30.00 | 33.86 | 16 | 32.00 | -0.01 % |
| tt, sample 1 | 32.32 | 30.30 | 34.21 | 14 | 32.07 | +0.23 % |
| tt, sample 2 | 32.49 | 30.47 | 34.38 | 12 | 32.01 | +0.02 % |
| tt, sample 3 | 32.59 | 30.56 | 34.50 | 11 | 31.98 | -0.05 % |
| tt, sample 4 | 32.48 | 30.46 | 34.36 | 12 | 31.98 | -0.05 % |
| tt, sample 5 | 32.49 | 30.46 | 34.40 | 12 | 32.01 | +0.04 % |

The limit on the residual is 0.25 %, half a step and margin, and the chosen code must lie from 1 to 30 so that the trim can still move both ways. Over the crossed corners the stretch at 16 spans 31.7 to 33.0 and the codes 9 to 18 (doc/crossed-corners.md). All figures are extracted and before calibration.

![stretch against trim code at tt](trim.png)

## Channel and start-voltage copy

One channel's analogue part is the level mustra_channel: its own bias block, its own copy of VSTART, the core, the buffer, the comparator and the drive. mustra_top is one channel fed from the IREF and VSTART pins, with the single-channel logic, and its ports are unchanged. The quad places four channels on one reference current and one VSTART pin and copies the channel as it stands.

| port of mustra_channel | direction | description |
|---|---|---|
| VDD, VSS | supply | |
| IREF | input | the channel's reference current, 1.5625 uA, sunk by its bias block |
| VSTART | input | start voltage from the pin |
| CHG, DIS, RSTC_B | input | charge, discharge and reset commands from the logic |
| COMP | output | comparator, low once CAP is below the start level |
| TRIM4 to TRIM0 | input, static | ratio trim |

The reset switch returns CAP to the channel's copy of VSTART, and the comparator compares CAP against the same copy. A reset closes with CAP 16 to 24 mV below the start level and takes about 35 fC, so on a shared pin each port's reset would move the other ports' start level at random times. The copy (mustra_vstart) filters the pin through 250 kohm and 2 pF. A slow loop, with its unity gain near 0.17 MHz, holds the copy at the filtered level through an nfet follower, and the follower alone answers the channel's own reset. Its 25 uA return CAP and the copy from the reset's dip of about 7 mV to within 64 uV at tt and 100 uV at ss in the 16 ns before a new hit can start a charge (table below). The loop's phase margin is 89.1 deg at tt over the idle, charge and discharge loads (stability bench, commit 0c32922, own row at 60 deg). The copy sits 5.1 mV above the pin at tt and 6.6 mV at ss, and its branches carry about 35 uA from its own sink of the bias block. It raises the total power at 1.8 V, 27 C and one hit per microsecond from 0.541 to 0.603 mW, the analogue part from 0.359 to 0.421 mW (power bench at tt, commit 4792a67), so four channels draw about 2.4 mW before the reference distributor.

The pin-kick bench takes three ports' reset charge, 105 fC in a pulse of about 1 ns, out of the VSTART pin (200 ohm source, 10 pF decoupling) while the channel, driven by the same stand-in, converts 7.995 ns intervals in a train 352 ns apart. One conversion has the charge taken in the nanosecond before its hit, the next while CAP falls through a band centred 1 mV above the comparator's reference, a few ns before the trip. Each shift is that conversion's trip time less the mean of two undisturbed conversions, one before and one after, over the clock period, so it is in bins of the input. The figures are schematic for the bias and the copy and extracted for the core, buffer and comparator, before calibration.

| figure | limit | before, tt | before, ss | after, tt | after, ss |
|---|---|---|---|---|---|
| shift, charge taken before the hit | 0.1 LSB | -0.951 LSB | -0.934 LSB | +0.0015 LSB | +0.0020 LSB |
| shift, charge taken before the trip | 0.1 LSB | +0.320 LSB | +0.379 LSB | -0.0003 LSB | -0.0008 LSB |
| undisturbed conversions, after less before | 0.01 LSB | +0.008 LSB | +0.018 LSB | +0.001 LSB | -0.004 LSB |
| start level's lowest point, 3 ns before to 5 ns after that hit, below its level before | | 7.9 mV | 7.9 mV | 5.1 mV | 3.7 mV |
| start level 16 ns after a reset closes, less its level 2 ns before the next hit, worst over the train | | 4 uV | 6 uV | 64 uV | 100 uV |
| ngspice analysis time | | 419 s | 403 s | 467 s | 470 s |

The before figures come from the bench run on the parent commit bd55c44, where the start level is the pin itself, with four settling conversions instead of six and a trip kick taken while CAP fell from 0.3516 to 0.35 V with a current proportional to its slope (106.7 fC at tt, 104.3 fC at ss). The undisturbed conversions differed by 0.018 LSB at ss there, so the train did not converge, and the bench now settles six. The after figures come from the pin-kick bench of commit 4792a67 at tt and ss (`signoff sim`, one run each, side by side with one other run). The design review's figure for the same charge before the hit, about -1.1 LSB, came from a pulse of another shape. After the change, the start level's dip at the kicked hit is the copy's own answer to the reset switch opening, which every conversion has, and the pin's 7.9 mV dip no longer reaches it. The copy's level 16 ns after a reset still differs from its later level by up to 100 uV at ss (0.016 LSB), partly a tail of some 30 uV that the follower's gate takes about 20 ns to shed. These figures came from the whole-circuit version of the bench; the channel-level version's stand beside them in Simulation cost, section Channel-level trains.

## Power

At 1.8 V, 27 C and one hit per microsecond the total is 0.541 mW (extracted, tt), against the 0.8 mW limit.

| part | power | from |
|---|---|---|
| analogue blocks and the drive | 0.359 mW | whole circuit for 2 us with hits 1 us apart |
| logic, idle | 0.169 mW | synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists |
| logic, counting | 0.232 mW | the same |
| busy fraction | 0.210 | READY low over the 2 us run |

The total is the analogue power plus the logic's idle and counting power weighted by the busy fraction. The logic's clock alone makes most of its power, so clock gating of the counter and the comparator synchroniser outside the discharge is the lever if the budget shrinks.

## Area

| block | area | from |
|---|---|---|
| core: mirror arrays with the trim units, steering and reset switches, 1 pF MIM array | 138.24 x 145.52 um, 20,116 um2 | layout/mustra_core.py, LVS matched (186 devices, 18 ports) |
| buffer: input pair, loads, replica sink, Miller and feed-forward MIM capacitors, nulling resistor | 3,833.8 um2 | layout/mustra_buffer.py, LVS matched (29 devices) |
| comparator | 61.70 x 27.85 um, 1,718 um2 | layout/mustra_comparator.py, LVS matched (25 devices) |
| control logic | 1,294 um2 of cells (171 cells with 46 tap cells) on a 70 x 70 um die | the kit's stock OpenROAD flow, sky130_fd_sc_hd, routed with no violation |

Every drawn block has no error in the kit's KLayout DRC deck or in Magic's full rules. The bias and the drive are not drawn, so their area is not reported. The flow's timing at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) with a 5 % derate leaves 0.377 ns of setup slack and 0.213 ns of hold slack.

## Plots

The plots were generated by `scripts/datasheet_plots.py` and `scripts/trim_plot.py` from the tt folders of the density, model and trim benches of the sign-off of commit f7ce955. The first shows the code against the interval for 20,000 hits through the model and the six conversions on transistors, with the calibrated timestamp error below it. The second shows DNL and INL from the same code density, after calibration.

![code and calibrated error against interval](transfer.png)

![DNL and INL](linearity.png)

The third shows CAP and DUMP through an 8 ns charge and its discharge, from the density bench's steering block simulation (bias, extracted core, buffer and comparator, drive, with the drive commands from sources). DUMP dips by about 25 mV at the start of the charge, rings for a few nanoseconds at its end, and follows CAP within a few mV through the discharge.

![CAP and DUMP through one conversion](conversion.png)

The drawn blocks, from `make layout-png`:

![drawn core](mustra_core_layout.png)

![drawn buffer](mustra_buffer_layout.png)

![drawn comparator](mustra_comparator_layout.png)

## What the figures do not cover

- The noise figure is an estimate from .noise of the comparator and the current sources, referred to the input through the charge slope, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Mismatch is run at tt only: 5 samples of the whole conversion and of the trim in sign-off, 30 samples of the ratio, and 30 samples of the whole conversion outside sign-off (doc/mismatch.md). The model rows carry no mismatch.
- The crossed corners (fast and hot at 1.62 V, slow and hot at 1.62 V, fast and cold at 1.98 V, and the passives against the transistors) are recorded in doc/crossed-corners.md from a run of commit 548127b, whose circuits are those of commit f7ce955, except the stability bench, which was rerun on the circuit of commit 367dd0a. The comparator's own configuration was not run there.
- The bias and the drive are schematics with junction areas and wire estimates, not extracted layouts.
- The flow's own LVS step fails as installed and was not run for the logic.
- A whole-circuit conversion with the three blocks drawn takes 375 to 382 s of ngspice time under the sign-off's load, above the plan's 5 CPU-minutes.
