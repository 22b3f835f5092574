# Mustra datasheet

Mustra is the fine-time interpolator of the PTP timestamp unit in a SKY130 10G Ethernet PHY. It measures the interval from the rising edge of an asynchronous packet-start strobe (HIT) to the second following rising edge of the 250 MHz reference clock (CLK). The interval lies between 4 and 8 ns and is returned as a 7-bit code with a 125 ps bin, one thirty-second of the clock period. Timestamps are compared across ports, so the design holds gain and offset matching ahead of speed.

The interval is stretched by 32 on a MIM capacitor. A fast current of 50 uA charges CAP from VSTART during the interval, and a current 32 times smaller then discharges it while a 7-bit counter runs on CLK, until the comparator sees VSTART again. Both currents flow at all times and are steered either onto CAP or into a dump node that a unity-gain buffer holds at the CAP voltage, so no charge is shared when a ramp starts.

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

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 250 | | MHz |
| IREF | | 1.5625 | | uA |
| VSTART | | 0.35 | | V |
| interval, HIT to the second following rising CLK edge | 4 | | 8 | ns |

The corners of every figure below are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and capacitors), ff (1.98 V, 85 C, low resistors and capacitors) and ss_lowcap (slow devices at 1.62 V and -40 C with low MIM capacitance, which gives the largest swing on CAP).

## Conversion

A rising edge on HIT sets the hit flip-flop, which steers the fast current onto CAP at once. The hit is synchronised to CLK by two flip-flops, and at the second rising CLK edge after the hit the fast current returns to the dump node, the slow current is steered onto CAP and the counter starts. READY falls at that edge. The PHY captures its own rising-edge count C_D there, and this is the only timing decision taken on the hit. When the synchronised comparator reports CAP below VSTART, after it has reported CAP above VSTART in the same discharge, the counter value becomes CODE. CAP is then reset to VSTART for four cycles, and READY rises with the new CODE. CODE must be taken at the rising edge of READY, because READY stays high with the old CODE through the charge.

Hits that arrive between the fall and the rise of READY are lost and give no READY edge. The counter saturates at 127, which ends the discharge with CODE = 127. A comparator that does not report CAP above VSTART within the first three discharge cycles aborts the conversion with CODE = 127, so CAP is never pulled far below VSTART. After RST_N, CODE is 127 until the first conversion ends.

## Calibration

The code of a hit just after a rising CLK edge is MIN (an interval of one period), and that of a hit just before one is MAX (two periods). Calibration sets LSB = T / (MAX - MIN) and CUT = (MAX + MIN) / 2. The hit time is

t = C T - (CODE - MIN) LSB + T [CODE > CUT], with C = C_D - 1 - [CODE > CUT],

where C is the count of the rising edge nearest the hit, so the fine part is the hit's signed offset from that edge and both sides of CUT give the same t.

MIN and MAX can be found in two ways. In the field and in the model, code density over hits uniform in phase gives them as fractional code positions from the counts of the two end codes, MIN + 1 - n_MIN/n and MAX + n_MAX/n, with n the mean count of a whole code. These positions are lower bin edges, so CODE is taken at the middle of its bin (CODE + 1/2) in the timestamp. On transistors, one conversion just inside each end of the period (4.005 and 7.995 ns) gives whole-code MIN and MAX, where the half cancels.

## Electrical characteristics

Every figure is tagged with the netlist it comes from (model, schematic or extracted) and with whether it is taken before or after calibration. "Extracted" means the whole circuit or block with the drawn core extracted from its layout, and the bias, buffer, comparator and drive as schematics with junction areas and wire estimates. The logic takes part through its RTL. "Model" is the real-number model, whose parameters come from block simulations of the extracted core and the schematic blocks at the same corner. All figures were printed by the sign-off of commit 1e7ec0b, run by `.ci/run` on a clean clone on 2026-12-20.

| parameter | limit | tt | ss | ff | ss_lowcap | netlist | calibration |
|---|---|---|---|---|---|---|---|
| codes at 4.005 and 7.995 ns (MIN, MAX) | | 37, 69 | 37, 69 | 37, 69 | 37, 69 | extracted | before |
| bin width, T / (MAX - MIN) | 115 to 135 ps | 125 ps | 125 ps | 125 ps | 125 ps | extracted | before |
| analogue stretch, slope between the end conversions | | 32.37 | 31.99 | 32.09 | 31.81 | extracted | before |
| calibrated code error, intervals 4.8 to 7.2 ns | 1 LSB at tt, 2 LSB | 0.8 LSB | 0.6 LSB | 0.4 LSB | 0.6 LSB | extracted | after |
| the same, 5 mismatch samples | 1 LSB | 0.4 to 0.8 LSB | | | | extracted | after |
| fast-to-slow current ratio, sigma / mean, 30 mismatch samples | 1.2 % | 0.56 % | | | | extracted | before |
| MIN, MAX from code density, 20,000 hits | | 37.45, 69.81 | 37.41, 69.41 | 37.31, 69.38 | 37.35, 69.17 | model | before |
| LSB from code density | | 123.6 ps | 125.0 ps | 124.7 ps | 125.7 ps | model | after |
| \|DNL\| | 0.5 LSB | 0.08 LSB | 0.09 LSB | 0.11 LSB | 0.08 LSB | model | after |
| \|INL\| (stretch) | 1 LSB | 0.31 LSB | 0.09 LSB | 0.45 LSB | 0.12 LSB | model | after |
| model against transistors, worst calibrated code difference | 1 LSB | 0 LSB | 1 LSB | 0 LSB | 0 LSB | model, extracted | after |
| the same from the trip times, as fractions of a code | | 0.04 LSB | 0.03 LSB | 0.04 LSB | 0.03 LSB | model, extracted | after |
| dead time, HIT to READY, 8 ns charge | 340 ns | 304 ns | 304 ns | 304 ns | 304 ns | extracted | |
| CAP peak, 8 ns charge | | 0.664 V | 0.625 V | 0.704 V | 0.704 V | extracted | |
| input-referred rms time noise (stretch), .noise estimate | 20 ps | 9.6 ps | 8.9 ps | 10.2 ps | 8.9 ps | extracted | |
| buffer phase margin, worst of idle, charge and discharge | 60 deg | 79.9 deg | 88.4 deg | 71.9 deg | 82.3 deg | extracted | |
| buffer tracking error, 0.30 to 0.85 V | | 2.2 mV | 2.4 mV | 2.9 mV | 2.4 mV | extracted | |
| DUMP less CAP at the end of an 8 ns charge | | -8.3 mV | -9.4 mV | +0.9 mV | -9.3 mV | extracted | |
| start-up, nodes within 1 mV after a 1 us supply ramp | 20 us (own row) | 11.8 us | 11.6 us | 11.9 us | 11.6 us | extracted | |
| CODE after a discharge with the comparator held low | 127 | 127 | 127 | 127 | 127 | extracted | |
| READY back after that abort | | 28 ns | 28 ns | 28 ns | 28 ns | extracted | |
| total power, 1.8 V, 27 C, one hit per us | 0.8 mW | 0.416 mW | | | | extracted | |

The calibrated code error uses whole-code MIN and MAX from the two end conversions of the same run, and the four intervals at 4.8, 5.6, 6.4 and 7.2 ns, each placed so that the quantisation of MIN and MAX costs at most 0.85 LSB on an ideal converter. The model and the transistors agree on the analogue trip time within 0.05 of a code at every corner. A whole code can still differ by one where a trip falls close to a clock edge, which is why the agreement reads 1 LSB at ss (the 7.2 ns conversion gives 63 in the model and 62 on transistors).

With code density, CODE = 127 counts as a code of its own. Its hits lie inside the period, so a converter that folds part of the period into it shows a wide code and fails the DNL limit. No hit gave 127 at any corner.

A longer sweep of the hit phase, 200,000 hits in five records at tt through the model (`make density-sweep`, doc/density-sweep.md), gave |DNL| 0.05 LSB and |INL| 0.29 LSB pooled, with the INL of single 40,000-hit records between 0.24 and 0.49 LSB, and a worst calibrated timestamp error of 0.79 LSB.

The model's main parameters at tt are I_F = 49.75 uA, I_S = 1.546 uA (ratio 32.19), a capacitance on CAP of 1.28 pF, a comparator offset of 0.37 mV with 4.09 mV of hysteresis, and comparator delays of 8.2 ns at the discharge slope and 2.3 ns at the charge slope. model/README.md lists every parameter and the block simulation that gives it.

## Power

At 1.8 V, 27 C and one hit per microsecond the total is 0.416 mW (extracted, tt), against the 0.8 mW limit.

| part | power | from |
|---|---|---|
| analogue blocks and the drive | 0.234 mW | whole circuit for 2 us with hits 1 us apart, extracted core |
| logic, idle | 0.169 mW | synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists |
| logic, counting | 0.232 mW | the same |
| busy fraction | 0.210 | READY low over the 2 us run |

The total is the analogue power plus the logic's idle and counting power weighted by the busy fraction. The logic's clock alone makes most of its power, so clock gating of the counter and the comparator synchroniser outside the discharge is the lever if the budget shrinks.

## Area

| block | area | from |
|---|---|---|
| core: mirror arrays, steering and reset switches, 1 pF MIM array | 138.24 x 131.32 um, 18,153 um2 | drawn by layout/mustra_core.py, DRC clean in KLayout and Magic, LVS matched (167 devices, 13 ports) |
| control logic | 1,294 um2 of cells (171 cells with 46 tap cells) on a 70 x 70 um die | the kit's stock OpenROAD flow, sky130_fd_sc_hd, routed with no violation |

The bias, buffer, comparator and drive are not drawn, so their area is not reported. The flow's timing at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) with a 5 % derate leaves 0.377 ns of setup slack and 0.213 ns of hold slack.

## Plots

The plots were generated by `scripts/datasheet_plots.py` from the model bench's tt folder of the sign-off of commit 1e7ec0b, run by `.ci/run` on a clean clone on 2026-12-20. The first shows the code against the interval for 20,000 hits through the model and the six conversions on transistors, with the calibrated timestamp error below it. The second shows DNL and INL from the same code density, after calibration.

![code and calibrated error against interval](transfer.png)

![DNL and INL](linearity.png)

The third shows CAP and DUMP through an 8 ns charge and its discharge, from the model bench's steering block simulation (bias, extracted core, buffer, drive and comparator, with the drive commands from sources). DUMP dips at the start of the charge and overshoots at its end, and follows CAP within a few mV through the discharge.

![CAP and DUMP through one conversion](conversion.png)

The drawn core, from `make layout-png`:

![drawn core](mustra_core_layout.png)

## What the figures do not cover

- The noise figure is an estimate from .noise of the comparator and the current sources, referred to the input through the charge slope, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Mismatch is run at tt only: 5 samples of the whole conversion in sign-off, 30 samples of the ratio, and 30 samples of the whole conversion outside sign-off (doc/mismatch.md, where 29 of 30 samples meet 1 LSB and one reads 1.2 LSB). The model rows carry no mismatch.
- The crossed corners (fast and hot at 1.62 V, slow and hot at 1.62 V, fast and cold at 1.98 V, and the passives against the transistors) are recorded in doc/crossed-corners.md from an earlier run of the same circuit. They were not run again for this datasheet.
- The bias, buffer, comparator and drive are schematics with junction areas and wire estimates, not extracted layouts.
- The flow's own LVS step fails as installed and was not run for the logic.
- A whole-circuit conversion on the extracted core takes about 400 s of ngspice time, above the plan's 5 CPU-minutes.
