# Mustra

Mustra is the fine-time interpolator of the PTP timestamp unit in a SKY130 10G Ethernet PHY. It measures the interval from the rising edge of an asynchronous packet-start strobe (HIT) to the second following rising edge of the 250 MHz reference clock (CLK), 4 to 8 ns, and returns it as a 7-bit code with a 125 ps bin, one thirty-second of the clock period.

The interval is stretched by 32 in the analogue domain. A fast current of 50 uA charges a 1 pF cap_mim_m3_1 capacitor upward from VSTART (0.35 V) during the interval. A current 32 times smaller then discharges it while a counter runs on CLK, until a comparator sees VSTART again. Both currents flow at all times. Current-steering switches send each one either to the capacitor (CAP) or to a dump node (DUMP), which a two-stage Miller unity-gain buffer holds at the capacitor voltage, so a source switched onto CAP starts at the right drain voltage and no charge is shared when a ramp starts.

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

Every figure below is from the schematic with junction areas and estimated wire loads, with the logic simulated from its RTL through d_cosim. Nothing is drawn or extracted yet, and no figure comes from a model yet. Each was printed by `signoff sim signoff/mustra.toml BENCH --corner CORNER` on this design. The ss_lowcap corner pairs slow devices at 1.62 V and -40 C with low MIM capacitance.

| row | limit | tt | ss | ff | ss_lowcap | calibration | run |
|---|---|---|---|---|---|---|---|
| good conversions of six | 6 | 6 | 6 | 6 | 6 | | conv, nominal |
| calibrated code error | 1 LSB at tt (5 mismatch samples), 2 LSB | 0.4 to 0.8 LSB | 0.8 LSB | 0.6 LSB | 0.6 LSB | after | conv, 5 samples at tt, nominal elsewhere |
| bin width, T / (MAX - MIN) | 115 to 135 ps | 125 ps | 125 ps | 125 ps | 125 ps | before | conv, nominal |
| codes at 4.005 and 7.995 ns (MIN, MAX) | | 37, 69 | 36, 68 | 37, 69 | 36, 68 | before | conv, nominal |
| dead time, hit to READY, 8 ns charge | 340 ns | 304 ns | 300 ns | 304 ns | 300 ns | | conv, nominal |
| fast-to-slow ratio, sigma / mean | 1.2 % | 0.71 % | | | | before | mirror, 30 samples |
| fast-to-slow ratio, nominal | | 32.18 | 31.78 | 32.36 | 31.78 | before | mirror, nominal |
| buffer phase margin, worst load | 60 deg | 74.9 deg | 84.7 deg | 65.2 deg | | | stability, nominal |
| buffer tracking error, 0.30 to 0.85 V | | 2.2 mV | 2.4 mV | 2.9 mV | | | stability, nominal |
| total power, 1.8 V, 27 C, one hit per us | 0.8 mW | 0.415 mW | | | | | power |
| input-referred time noise (stretch) | 20 ps | 8.3 ps | 7.8 ps | 9.0 ps | | | noise, .noise estimate |
| logic outputs unknown after reset | 0 | 0 | | | | | logic (Icarus) |

The whole sign-off, `signoff run signoff/mustra.toml` as `.ci/run` calls it on a clean clone, gave the same figures for every row it judges and ended SIGNOFF OPEN, with the open rows below.

The power figure combines 0.234 mW of analogue power from a 2 us whole-circuit run, 0.168 mW of logic power when idle and 0.232 mW when counting (the logic synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists), weighted by the measured busy fraction of 0.208. A whole-circuit conversion run takes about 80 to 100 s of ngspice analysis time at every corner.

The rows for DNL, INL and the model's agreement, the logic bench around the model and the flow's slack and routing are not built yet. They stand in `signoff/pending` with the other open parts.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this repository. `signoff run signoff/mustra.toml` runs the benches at the corners of the locked limits and of this configuration, and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, with its reason.

## Commands

The main job, the whole-circuit conversion at tt, prints the six codes and the figures made from them:

```
make convert
```

The tests (Python, Icarus and the whole sign-off), as CI runs them:

```
make test
```

`.ci/run` installs the Python packages (numpy, scipy, pytest) and checks that ngspice, Icarus Verilog, Yosys, signoff and the sky130A kit are on the machine before it calls `make test`.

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
| `rtl/` | control logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks of the conv, mirror, stability and noise benches |
| `scripts/` | post-processing of the conversion bench, calibration arithmetic, the power command and the synthesis script |
| `tests/` | Python tests, Icarus tests of the logic and the planted fault |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures met on the way |
