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

Code-density or two-point calibration sets LSB = T / (MAX - MIN) and CUT = (MAX + MIN) / 2. The PHY captures its rising-edge count C_D at the clock edge where READY falls, and the hit time is t = C T - (CODE - MIN) LSB + T [CODE > CUT] with C = C_D - 1 - [CODE > CUT].

## Results

The core (mirror arrays, steering switches, reset switch and the MIM array) is drawn by `layout/mustra_core.py` and simulated from its extraction in every whole-circuit and core figure below. The bias, buffer, comparator and drive are simulated as schematics with junction areas and estimated wire loads, and the logic from its RTL through d_cosim. No figure comes from a model yet. The ss_lowcap corner pairs slow devices at 1.62 V and -40 C with low MIM capacitance.

The figures were printed by the whole sign-off, `signoff run signoff/mustra.toml` and `signoff run signoff/mustra_core.toml`, as `.ci/run` calls them on a clean clone of this design. The first ended SIGNOFF OPEN with only the pending rows below open, and the second SIGNOFF PASS.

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
| total power, 1.8 V, 27 C, one hit per us | 0.8 mW | 0.415 mW | | | | extracted core | | power |
| input-referred time noise (stretch) | 20 ps | 9.6 ps | 8.9 ps | 10.2 ps | 8.9 ps | extracted core | | noise, .noise estimate |
| CODE with the comparator input held | 127 | 127 | 127 | 127 | 127 | extracted core | | held |
| discharge cycles before that abort | 3 | 3 | 3 | 3 | 3 | extracted core | | held |
| READY rise after that abort | 60 ns | 28 ns | 28 ns | 28 ns | 28 ns | extracted core | | held |
| logic outputs unknown after reset | 0 | 0 | | | | RTL | | logic (Icarus) |

The held rows are the project's own. They hold the discharge abort on transistors, with the comparator input held 50 mV below VSTART, so that it never reports CAP above VSTART.

The drawn core is 138.24 by 131.32 um (18,153 um2). It has no error in the kit's KLayout DRC deck or in Magic's full rules, and LVS matches 167 devices and 13 ports. Density and antenna rules are not run. The plot below is made from the GDS by `make layout-png`.

![drawn core](doc/mustra_core_layout.png)

The power figure combines 0.234 mW of analogue power from a 2 us whole-circuit run, 0.168 mW of logic power when idle and 0.232 mW when counting (the logic synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists), weighted by the measured busy fraction of 0.208.

The whole codes of MAX - MIN can only read 121, 125 or 129 ps, so the conv bench also prints the analogue stretch of every conversion, the discharge time to the comparator's trip over the steered charge window, and the slope between the two end conversions. The core's own stretch bench charges six times from 4 to 8 ns and prints how far each discharge time lies from a straight line through all six, in bins of the input. Both ends lie below the line and the middle above it. The bow is -0.19 to +0.15 LSB at tt on the extracted core and -0.10 to +0.08 LSB on its schematic (`signoff sim signoff/mustra_core.toml stretch --corner tt`, with and without `--schematic`), and the conv bench shows the same shape at tt. It is largest at ff (-0.28 to +0.23 LSB). Its cause is not proven yet. One candidate is the fast cascodes. Once CAP is high enough to push the fast steering switch out of saturation, the common node FS follows CAP, and the cascodes' sources (FD0 to FD3) rise with it, by 2.3 mV in a 4 ns charge and 7.3 mV in an 8 ns charge at tt (read from FD0 in a scratch copy of the stretch bench that saves that net, extracted core). Each of these nets carries about 375 fF of wiring in the drawn array, so the charge that they take from the fast current grows faster than the charge time.

Crossed corners (fast and hot at 1.62 V, slow and hot at 1.62 V, fast and cold at 1.98 V, and the passives against the transistors) are run outside CI by `make crossed`, and every row was met there (doc/crossed-corners.md). The mismatch run of 30 samples at tt, `make mismatch`, is recorded in doc/mismatch.md. In it 29 of 30 samples meet the 1 LSB limit of the calibrated error, and sample 19 reads 1.2 LSB, the bow above on top of the quantisation of its codes (MIN 39, MAX 71). The five samples that sign-off holds read 0.4 to 0.8 LSB. The comparator's trip, taken as CAP less VSTART at its output edge, spreads from -23.1 to +5.6 mV (sigma 6.5 mV), and MIN and MAX each over 6 codes.

A whole-circuit conversion run with the extracted core took 303 to 466 s of ngspice analysis time in two such sign-offs, where nine ran side by side, against 80 to 100 s with the schematic core. That is more than the 5 CPU-minutes that the plan budgets. The whole of `.ci/run` took 18 to 23 minutes on 8 cores.

The rows for DNL, INL and the model's agreement, the logic bench around the model and the flow's slack and routing are not built yet. They stand in `signoff/pending` with the other open parts.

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

The tests (Python, Icarus and the whole sign-off of both configurations), as CI runs them:

```
make test
```

`.ci/run` installs the Python packages (numpy, scipy, pytest, and klayout where the kit's Python lacks it) and checks that ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout, signoff and the sky130A kit are on the machine before it calls `make test`, which builds the GDS before the sign-off.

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
| `benches/` | ngspice decks of the conv, held, mirror, stability, comparator, noise and core stretch benches |
| `scripts/` | post-processing of the conversion bench, calibration arithmetic, the power command, the synthesis script, and the crossed-corner and mismatch records |
| `tests/` | Python tests, Icarus tests of the logic and the planted faults |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| `doc/` | the design review table, the crossed-corner and mismatch records, the layout plot and notes on design failures met on the way |
