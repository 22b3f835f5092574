# Mustra

Mustra is the fine-time interpolator of the PTP timestamp unit in a SKY130 10G Ethernet PHY. It measures the interval from the rising edge of an asynchronous packet-start strobe (HIT) to the second following rising edge of the 250 MHz reference clock (CLK), 4 to 8 ns, and returns it as a 7-bit code with a 125 ps bin, one thirty-second of the clock period.

The interval is stretched by 32 in the analogue domain. A fast current of 50 uA charges a 1 pF cap_mim_m3_1 capacitor upward from VSTART (0.35 V) during the interval. A current 32 times smaller then discharges it while a counter runs on CLK, until a comparator sees VSTART again. Both currents flow at all times. Current-steering switches send each one either to the capacitor (CAP) or to a dump node (DUMP), which a two-stage Miller unity-gain buffer holds at the capacitor voltage, so a source switched onto CAP starts at the right drain voltage and no charge is shared when a ramp starts. A second capacitor from CAP into the buffer's first stage carries the buffer's Miller current on the charge ramp, so DUMP is back within about 10 mV of CAP by the end of an 8 ns charge.

```
 IREF --> bias --VGN,VCN,VCP--> core -------------------------------------------+
           |                    | 128 PMOS units - I_F -> steer -> CAP | DUMP   |
           | IBUF, ICMP         |   4 NMOS units - I_S -> steer -> CAP | DUMP   |
           |                    | reset switch CAP <- VSTART,  C = 1 pF         |
           |                    +----------- CAP ------------------ DUMP -------+
           +--> buffer (IN = CAP, OUT = DUMP, unity gain) ---------------+
           +--> comparator (CAP against VSTART) --> COMP
 CLK, RST_N, HIT, COMP --> control logic --> CHG, DIS, RSTC_B --> drive --> core switches
                                        +--> CODE[6:0], READY
```

Code-density or two-point calibration sets LSB = T / (MAX - MIN) and CUT = (MAX + MIN) / 2. The PHY captures its rising-edge count C_D at the clock edge where READY falls, and the hit time is t = C T - (CODE - MIN) LSB + T [CODE > CUT] with C = C_D - 1 - [CODE > CUT]. Code density gives MIN and MAX as fractional code positions, which are lower bin edges, so there CODE is taken at the middle of its bin (CODE + 1/2).

The datasheet, with every figure at every corner, is doc/datasheet.md.

## Results

The core (mirror arrays, steering switches, reset switch and the MIM array) is drawn by `layout/mustra_core.py` and simulated from its extraction in every whole-circuit and core figure below. The bias, buffer, comparator and drive are simulated as schematics with junction areas and estimated wire loads, and the logic from its RTL through d_cosim. The DNL, INL and agreement rows come from the real-number model in `model/`, whose parameters the model bench takes from block simulations of the same netlists at each corner. The ss_lowcap corner pairs slow devices at 1.62 V and -40 C with low MIM capacitance.

The figures were printed by the whole sign-off of commit 1e7ec0b, `signoff run signoff/mustra.toml` and `signoff run signoff/mustra_core.toml`, as `.ci/run` called them on a clean clone on 2026-12-20. Both ended SIGNOFF PASS: every row was met, and all four planted faults were caught (three in the whole circuit, one in the core's layout).

| row | limit | tt | ss | ff | ss_lowcap | netlist | calibration | bench |
|---|---|---|---|---|---|---|---|---|
| good conversions of six | 6 | 6 | 6 | 6 | 6 | extracted core | | conv |
| calibrated code error | 1 LSB at tt (5 mismatch samples), 2 LSB | 0.8 LSB, samples 0.4 to 0.8 LSB | 0.6 LSB | 0.4 LSB | 0.6 LSB | extracted core | after | conv |
| bin width, T / (MAX - MIN) | 115 to 135 ps | 125 ps | 125 ps | 125 ps | 125 ps | extracted core | before | conv |
| codes at 4.005 and 7.995 ns (MIN, MAX) | | 37, 69 | 37, 69 | 37, 69 | 37, 69 | extracted core | before | conv |
| analogue stretch, slope between the end conversions | | 32.37 | 31.99 | 32.09 | 31.81 | extracted core | before | conv |
| dead time, hit to READY, 8 ns charge | 340 ns | 304 ns | 304 ns | 304 ns | 304 ns | extracted core | | conv |
| CAP peak | | 0.664 V | 0.625 V | 0.704 V | 0.704 V | extracted core | | conv |
| bin width of the core alone, T times charge over discharge time | 115 to 135 ps | 123.3 ps | 124.9 ps | 124.3 ps | | extracted core | before | stretch (core configuration) |
| core alone, discharge time off a straight line through six charges | | -0.19 to +0.15 LSB | -0.05 to +0.04 LSB | -0.28 to +0.23 LSB | | extracted core | before | stretch (core configuration) |
| fast-to-slow ratio, sigma / mean | 1.2 % | 0.56 % (mean 32.22) | | | | extracted core | before | mirror, 30 samples |
| buffer phase margin, worst load | 60 deg | 79.9 deg | 88.4 deg | 71.9 deg | 82.3 deg | extracted core as load | | stability |
| buffer tracking error, 0.30 to 0.85 V | | 2.2 mV | 2.4 mV | 2.9 mV | 2.4 mV | extracted core as load | | stability |
| DUMP less CAP at the end of an 8 ns charge | | -8.3 mV | -9.4 mV | +0.9 mV | -9.3 mV | extracted core as load | | stability |
| DUMP less CAP 4 ns into the charge | | -31.6 mV | -11.5 mV | -57.1 mV | -2.9 mV | extracted core as load | | stability |
| total power, 1.8 V, 27 C, one hit per us | 0.8 mW | 0.416 mW | | | | extracted core | | power |
| input-referred time noise (stretch) | 20 ps | 9.6 ps | 8.9 ps | 10.2 ps | 8.9 ps | extracted core | | noise, .noise estimate |
| CODE with the comparator input held | 127 | 127 | 127 | 127 | 127 | extracted core | | held |
| discharge cycles before that abort | 3 | 3 | 3 | 3 | 3 | extracted core | | held |
| READY rise after that abort | 60 ns | 28 ns | 28 ns | 28 ns | 28 ns | extracted core | | held |
| \|DNL\|, code density of 20,000 hits | 0.5 LSB | 0.08 LSB | 0.09 LSB | 0.11 LSB | 0.08 LSB | model | after | model |
| \|INL\| (stretch) | 1 LSB | 0.31 LSB | 0.09 LSB | 0.45 LSB | 0.12 LSB | model | after | model |
| model against transistors, calibrated codes | 1 LSB | 0 LSB | 1 LSB | 0 LSB | 0 LSB | model, extracted core | after | model |
| the same from the trip times | | 0.04 LSB | 0.03 LSB | 0.04 LSB | 0.03 LSB | model, extracted core | after | model |
| start-up after a 1 us supply ramp | 20 us | 11.8 us | 11.6 us | 11.9 us | 11.6 us | extracted core | | startup |
| logic outputs unknown after reset | 0 | 0 | | | | RTL | | logic (Icarus) |
| logic bench failures | 0 | 0 | | | | RTL and model | | logic (Icarus) |
| setup slack, slow and fast corners, 5 % derate | 0 ns | 0.377 ns | | | | routed logic | | flow |
| hold slack, the same | 0 ns | 0.213 ns | | | | routed logic | | flow |
| detailed-route violations | 0 | 0 | | | | routed logic | | flow |

The held rows and the start-up row are the project's own. They hold the discharge abort on transistors, with the comparator input held 50 mV below VSTART, so that it never reports CAP above VSTART.

The drawn core is 138.24 by 131.32 um (18,153 um2). It has no error in the kit's KLayout DRC deck or in Magic's full rules, and LVS matches 167 devices and 13 ports. Density and antenna rules are not run. The plot below is made from the GDS by `make layout-png`.

![drawn core](doc/mustra_core_layout.png)

The power figure combines 0.234 mW of analogue power from a 2 us whole-circuit run, 0.169 mW of logic power when idle and 0.232 mW when counting (the logic synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists), weighted by the measured busy fraction of 0.210. The power bench keeps its own Yosys netlist, because it runs beside the flow and benches share no results.

The model bench simulates the currents on CAP against its voltage, the capacitance on CAP in charge and in discharge, the comparator's thresholds and delays against the input slope, and the steering edges with the charge they leave on CAP, writes the model's parameters, converts the six intervals of the conv bench in the model and on transistors, and puts 20,000 hits uniform in phase through the model for code density. The model's trip times lie within 0.05 of a code of the transistors' at every corner, and a whole code differs by one at ss, where the 7.2 ns conversion trips close to a clock edge. The model runs with the RTL of the logic in Icarus, and the self-checking logic bench (`tests/rtl/mustra_logic_tb.sv`) sweeps the hit in 1 ps steps across both clock edges, drops hits into every state, holds and sticks the comparator, resets in every state, and checks every timestamp against the hit within 1 LSB. The control logic goes through the kit's stock OpenROAD flow (`flow/`) at sky130_fd_sc_hd's ss 100 C 1.60 V and ff -40 C 1.95 V corners with a 5 % derate, to 1,294 um2 of cells on a 70 x 70 um die. The flow's own LVS step fails as installed and is left out.

The whole codes of MAX - MIN can only read 121, 125 or 129 ps, so the conv bench also prints the analogue stretch of every conversion, the discharge time to the comparator's trip over the steered charge window, and the slope between the two end conversions. The core's own stretch bench charges six times from 4 to 8 ns and prints how far each discharge time lies from a straight line through all six, in bins of the input. Both ends lie below the line and the middle above it. The bow is -0.19 to +0.15 LSB at tt on the extracted core and -0.10 to +0.08 LSB on its schematic (`signoff sim signoff/mustra_core.toml stretch --corner tt`, with and without `--schematic`), and the conv bench shows the same shape at tt. It is largest at ff (-0.28 to +0.23 LSB). Its cause is not proven yet. The model reproduces it (INL 0.31 LSB at tt, 0.45 LSB at ff) from the capacitance on CAP, which the model bench takes from the AC admittance of CAP: with the fast current steered onto CAP it rises from 1.28 pF at 0.5 V to 1.34 pF at 0.8 V at tt, while with the slow current it stays within 0.3 % over the same range (model/params_tt.txt). An earlier candidate was the charge taken by the fast cascodes' source nets FD0 to FD3, about 375 fF of wiring each, once the fast steering switch leaves saturation and FS follows CAP. In a scratch copy whose VCP diode had its drain and source swapped, so that VCP falls towards ground and the cascodes leave saturation over the swing, the core's stretch bench read the same bow at tt, -0.19 to +0.15 LSB (VCP itself was not probed), so those nets are not the main cause.

The planted faults are patches that the sign-off applies to a copy. A Miller capacitor drawn at a quarter of its size must fail the stability row. A second hit-synchroniser stage ends the charge one clock edge late, which moves every timestamp by a period, and the logic bench reported 7628 failures. The comparator's tail devices drawn 0.5 um wide instead of 4 um make the comparator report the charge about 9 ns late, so the logic aborts the shorter conversions with CODE 127, and the model's code density, whose comparator delays come from the comparator on that bias, read a DNL of 4.5, 10.7, 2.3 and 10.3 LSB at tt, ss, ff and ss_lowcap. In code density CODE 127 counts as a code of its own, because its hits lie inside the period. The core's layout fault opens a dummy's gate, which LVS catches.

Crossed corners (fast and hot at 1.62 V, slow and hot at 1.62 V, fast and cold at 1.98 V, and the passives against the transistors) are run outside CI by `make crossed`, and every row was met there (doc/crossed-corners.md). The mismatch run of 30 samples at tt, `make mismatch`, is recorded in doc/mismatch.md. In it 29 of 30 samples meet the 1 LSB limit of the calibrated error, and sample 19 reads 1.2 LSB, the bow above on top of the quantisation of its codes (MIN 39, MAX 71). The five samples that sign-off holds read 0.4 to 0.8 LSB. The comparator's trip, taken as CAP less VSTART at its output edge, spreads from -23.1 to +5.6 mV (sigma 6.5 mV), and MIN and MAX each over 6 codes.

A whole-circuit conversion run with the extracted core took 399 to 403 s of ngspice analysis time in the sign-off of commit 1e7ec0b, against 80 to 100 s with the schematic core. That is more than the 5 CPU-minutes that the plan budgets. The model bench runs that conversion again at each corner, beside its block simulations, and took 720 to 779 s of analysis time. The whole of `.ci/run` took 29 minutes on 8 cores.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this repository. `signoff run signoff/mustra.toml` runs the benches at the corners of the locked limits and of this configuration, and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, with its reason.

## Commands

The main job, the whole-circuit conversion at tt, prints the six codes and the figures made from them:

```
make convert
```

The GDS of the core, and its plot:

```
make gds
make layout-png
```

The crossed corners and the 30-sample mismatch run, outside CI (about 20 minutes and 3 CPU-hours), each of which rewrites its record in doc/:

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

The datasheet's plots, from the tt folders of the density and model benches (matplotlib):

```
python3 scripts/datasheet_plots.py build/signoff/mustra/spec/density/tt build/signoff/mustra/spec/model/tt
```

The tests (Python, Icarus and the whole sign-off of both configurations), as CI runs them:

```
make test
```

`.ci/run` installs the Python packages (numpy, scipy, pytest, and klayout where the kit's Python lacks it) and checks that ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with the flow scripts under FLOW_HOME, signoff and the sky130A kit are on the machine before it calls `make test`, which builds the GDS before the sign-off.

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

## Files

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit for each analogue block, and `mustra_top.spice`, which joins them with the logic |
| `layout/` | the klayout.db script that draws the core, and the script that plots it |
| `rtl/` | control logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the real-number model of the analogue part, its testbench, and its typical parameters |
| `flow/` | configuration and constraints of the OpenROAD flow of the logic |
| `benches/` | ngspice decks of the conv, held, startup, mirror, stability, comparator, noise, power and core stretch benches, and the model bench's block simulations |
| `scripts/` | post-processing of the conversion bench, calibration and code density, the model, power and flow commands, the synthesis script, the datasheet's plots, and the crossed-corner, mismatch and density-sweep records |
| `tests/` | Python tests, Icarus tests and the logic bench, and the planted faults |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the crossed-corner, mismatch and density-sweep records, the layout plot and notes on design failures met on the way |
