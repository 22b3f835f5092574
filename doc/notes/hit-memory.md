# Memory between conversions came from two kicks into VGN

A conversion used to read differently after a rest than in a train of hits. The hit_memory bench converts one 5.6 ns interval from the operating point, then in a train at 380 ns and then in a train at the shortest spacing, and gives each conversion's trip time after its hit as a shift over the period in LSB.

| run | first conversion less 380 ns train | shortest train less 380 ns train | spread |
|---|---|---|---|
| tt, commit d5aef2d (before, 400 ps step) | -0.036 LSB | +0.036 LSB | 0.072 LSB |
| ss, commit d5aef2d (before, 400 ps step) | -0.076 LSB | +0.119 LSB | 0.195 LSB |

Every 400 ps run stopped with a time step too small at its last time point, which sat on a hit edge, after every measure had been taken, so `signoff sim` did not judge those runs. The bench now ends on a clock edge and keeps a 100 ps maximum step, because 400 ps moved the rested conversion's trip by 12 ps against 100 ps at tt (a shortened copy of the bench, commit 509185b).

The bias nodes were recorded over these trains in a scratch copy of the bias with a zero-volt source in the gate line of each group of VGN's sinks. VGN, IREF and the fast array's gate VGP were the nodes that held the memory. Each conversion left VGN and IREF about 25 uV low at the next hit at tt, and that offset built up to 55 uV in the 380 ns train and to 105 uV at the shortest spacing, decaying with a time constant near 700 ns. VGP, on its diode with about 17 pF of gate load, followed late. The slow current follows VGN at once and the fast current only through VGP, so the ratio moved with VGN's offset, by about 0.6 mLSB per uV at tt.

Two groups pushed charge into VGN in every conversion, and the rest of its 68 gates only followed it.

- The on-level follower's 16 sinks have their drains on VON, which sits at 0.23 V at tt and near 0 V at ss, so the sinks are near or in triode and have a large gate-drain capacitance. Each fast gate edge lifts VON by up to 22 mV, and 5.5 fC (tt) and 15 fC (ss) went into VGN at the end of the charge. This was the larger kick at ss.
- The slow cascode sat in triode at the bottom of the swing, because VCN put the slow units' drain at 0.32 V with CAP at VSTART, only 25 mV below it. The drain then followed CAP by 45 to 75 mV through the whole discharge, and the slow units' gates and the drawn core's 8 fF of wire between VGN and that drain carried about 1.5 fC into VGN for some 180 ns. This was the larger kick at tt.

Both are stopped at their cause. The follower's sinks now take their gate from a diode of their own (VGS), fed by four PMOS units from PB, and a 2.1 pF MIM capacitor on VGN replaces their gate capacitance, so that VGN's filter pole is as before. The VCN diode's length is cut from 7 um to 4.5 um, which puts the slow units' drain at 0.28 V and keeps the cascode saturated down to about CAP = 0.40 V. In a DC sweep of CAP and DUMP in a scratch copy, the drain's swing over 0.35 to 0.65 V fell from 48 to 7.5 mV at tt (65 to 11.5 mV at ff, 25 to 4 mV at ss), and the slow current's change over 0.33 to 0.65 V from 0.53 to 0.28 % at tt, at the cost of a slow current 1.0 % lower at tt (0.8 % at ss, 1.3 % at ff), because the slow units sit nearer their knee. The new diode adds 1.56 uA from the supply.

| run | first conversion less 380 ns train | shortest train less 380 ns train | spread |
|---|---|---|---|
| tt, commit ef82513 (follower sinks only, 400 ps step) | -0.028 LSB | +0.030 LSB | 0.058 LSB |
| ss, commit ef82513 (follower sinks only, 400 ps step) | -0.007 LSB | +0.060 LSB | 0.067 LSB |
| tt, commit 509185b (400 ps step) | -0.014 LSB | +0.015 LSB | 0.029 LSB |
| ss, commit 509185b (400 ps step) | 0.000 LSB | +0.050 LSB | 0.050 LSB |
| ff, commit 509185b (400 ps step) | -0.022 LSB | +0.014 LSB | 0.035 LSB |
| ss_lowcap, commit 509185b (400 ps step) | -0.002 LSB | +0.052 LSB | 0.053 LSB |
| tt, commit 19959bd (100 ps step) | -0.016 LSB | +0.015 LSB | 0.031 LSB |
| ss, commit 19959bd (100 ps step) | 0.000 LSB | +0.050 LSB | 0.050 LSB |
| ss_lowcap, commit 19959bd (100 ps step) | -0.001 LSB | +0.051 LSB | 0.053 LSB |
| ff, commit 79548d6 (100 ps step) | -0.025 LSB | +0.013 LSB | 0.038 LSB |

What is left at ss and ss_lowcap, where the row's 0.05 LSB is missed, comes at the shortest spacing alone and settles within two conversions, so it belongs to a faster node. In the recorded runs CAP ended the charge up to 0.12 mV higher in the shortest train than in the 380 ns train, most of it in the steering edge that ends the charge, while DUMP stood 0.4 mV higher than in the 380 ns train at that edge. The node behind it was not found. A VCN diode of 4 um instead of 4.5 um, which holds the slow units' drain still lower, read 0.0500 LSB at ss against 0.0501 (a scratch copy of commit 0e7d368), so VCN is not that node, and the 4.5 um diode was kept for its smaller loss of slow current. A hit at the shortest spacing comes 2.4 ns after READY rises, 18 ns after the reset began, and VCN, which the reset still kicks by 4 to 5 mV through the slow cascode, had not settled by then.

The rows that the change can move were run once each on commit 19959bd, one bench at one corner with `signoff sim`, and every one was met. The parent figures are from the sign-off of the parent commit bd55c44 on this machine.

| row | corner | parent | after | limit |
|---|---|---|---|---|
| good conversions, calibrated error, bin width, dead time | tt, no mismatch | 6, 0.4 LSB, 121.2 ps, 308 ns | 6, 0.4 LSB, 125 ps, 304 ns | 6, 2 LSB, 115 to 135 ps, 340 ns |
| line departure | tt | -0.053 to +0.044 LSB | -0.015 to +0.012 LSB | 0.1 LSB |
| line departure | ff | -0.090 to +0.071 LSB | -0.033 to +0.025 LSB | 0.1 LSB |
| line departure | ss | -0.037 to +0.031 LSB | -0.006 to +0.007 LSB | 0.1 LSB |
| line departure | ss_lowcap | -0.053 to +0.039 LSB | -0.022 to +0.016 LSB | 0.1 LSB |
| trim code and residual | ff | 9, 0.04 % | 8, 0.09 % | 1 to 30, 0.25 % |
| ratio sigma / mean, 30 samples | tt | 0.59 % | 0.77 % | 1.2 % |
| start-up | tt | 12.8 us | 13.2 us | 20 us |
| input-referred time noise | tt | 9.35 ps | 9.35 ps | 20 ps |

The ratio's sigma moved because the new devices in the bias change which fixed-seed draw each device gets, not because of the circuit. The follower-sink change alone, which touches no device of the ratio, read 0.76 % (commit ef82513), and the first sample's fast current, from an unchanged core, read 49.20 uA against 49.31 uA in the parent. The start-up is 0.36 us slower with the follower-sink change alone (13.16 us at commit ef82513), from the MIM capacitor on VGN, which holds its charge from the start of the ramp where the gates it replaces did not. The new diode adds 2.8 uW at 1.8 V, and the power bench was not run. The conversion bench ran without mismatch, so the five-sample row at tt was not run, and neither were the density, model, held and stability benches or the other corners of the conversion and trim benches.

With the channel's own copy of VSTART merged, the whole-circuit bench reads a spread of 0.026 LSB at tt and 0.044 LSB at ss (commit e973629), 0.047 LSB at ff and 0.0665 LSB at ss_lowcap (commit 69b5aec). At ss_lowcap the 380 ns train reads 0.000, -0.0002, +0.027, +0.029 and +0.030 LSB against the first conversion, and the shortest train +0.069 to +0.067 LSB. The step between the second and third conversions of the 380 ns train is larger than any other in the train, which points at the logic's reset timing: where a trip sits within a few ps of a clock edge, a small drift moves the synchronised reset by a cycle, CAP falls a few mV further below the start level, and the reset then takes more charge from the copy and disturbs the bias more. The row is missed at ss_lowcap and stands in the pending list. The attempts so far are the follower sinks' own diode (ss 0.067 LSB), the shorter VCN diode (ss 0.050, ss_lowcap 0.053 LSB), a VCN diode of 4 um (ss 0.050 LSB) and the start-voltage copy (ss 0.044, ss_lowcap 0.0665 LSB).
