# Buffer loop read high with its feedback gate off DUMP

The stability and buffer loop benches opened the buffer's loop at its FB pin, drove the pin from an ideal source through a 1 F capacitor and carried the operating point through a 1 GH inductor. In the AC analysis DUMP then no longer carried the gate of the input device XINN (40 x 1 um lvt), which is a large part of DUMP's load, so the output pole moved up and the margin read high. The benches also took the charge and discharge loads at CAP = 0.55 V only, below the peak from which every discharge at ff starts. The datasheet gave 68.8 deg at ff from that reading.

## Measurement

The loop is now measured with the gate kept on DUMP, by double injection at the gate: a unit voltage in series between DUMP and FB, then a unit current into the gate's side. With Tv = -v(dump)/v(fb) and Ti the ratio of the current into DUMP's side to the current into the gate's side, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) (scripts/loop_gain.py, with a test of a known loop through ngspice). The benches share the channel's blocks as mustra_channel wires them, with the drive on static logic levels (benches/loop_channel.inc), and the measurement (benches/loop_levels.inc). An 8 ns charge gives CAP's peak and the discharge slope. The loop is then measured in idle at the copy's level with the reset closed, at four levels of the charge from the copy's level to the peak, and at four levels of the discharge from the peak to 10 ns of discharge slope (the comparator delay's limit) below the copy.

Well below the crossover the loop's phase is shaped by its other paths (CAP floats, and the bias nodes move), down to -155 deg at 100 kHz in the discharge at ss_lowcap while the gain is 56 dB. The margin is therefore read at the last fall through unity gain, from the phase's principal value there.

With the design unchanged (stability bench of commit 8bc4396 with the loop gain as scripts/loop_gain.py takes it since commit ccb3396, extracted core and buffer):

| corner | idle | charge | discharge | discharge at the peak | gain margin |
|---|---|---|---|---|---|
| tt | 71.1 deg | 76.3 deg | 70.0 deg | 70.0 deg (0.660 V) | 12.0 dB |
| ss | 81.9 deg | 86.0 deg | 82.7 deg | 82.7 deg (0.622 V) | 10.7 dB |
| ss_lowcap | 70.9 deg | 75.0 deg | 72.1 deg | 72.5 deg (0.696 V) | 10.0 dB |
| ff | 62.3 deg | 66.9 deg | 59.15 deg | 59.15 deg (0.702 V) | 13.4 dB |

The buffer configuration's bench read 59.13 deg at ff. The row stability_discharge_peak holds the ff discharge at the peak.

## Fix

The compensation had been sized against the high reading. The Miller capacitor and the ramp feed-forward capacitor, which must carry the Miller current on a ramp and so stay equal to it, are now 10 x 10 um (about 0.2 pF) instead of 8 x 8 um.

Each variant below was drawn, extracted with `signoff extract`, and run in the four corner folders of that stability bench with the variant's extracted buffer in place. The worst state is given. Tracking is the stability bench's sweep over 0.30 to 0.85 V, and the line departure is the stretch bench at ff and ss_lowcap (`signoff sim`, a copy of commit ccb3396 with each variant).

| variant | tt | ss | ss_lowcap | ff | tracking at ff | line departure, worst |
|---|---|---|---|---|---|---|
| as drawn | 70.0 deg | 81.9 deg | 70.9 deg | 59.15 deg | 1.7 mV | -0.030 / +0.028 LSB |
| input pair 40 x 0.5 um | 80.9 deg | 91.6 deg | 81.9 deg | 70.4 deg | 3.7 mV | -0.030 / +0.025 LSB |
| input pair 40 x 0.75 um | 75.5 deg | 86.6 deg | 76.3 deg | 64.8 deg | 2.4 mV | not run |
| nulling resistor 11 um | 72.5 deg | 58.5 deg | 51.8 deg | 64.5 deg | 1.7 mV | not run |
| both capacitors 9 x 9 um | 77.9 deg | 90.0 deg | 80.5 deg | 67.0 deg | 1.7 mV | -0.026 / +0.021 LSB |
| both capacitors 10 x 10 um (kept) | 84.1 deg | 95.7 deg | 86.9 deg | 73.1 deg | 1.7 mV | -0.022 / +0.019 LSB |

The shorter pair halves the gate on DUMP and gains 11 deg, but its lower output resistance doubles the tracking error, past the 2.5 mV that the pair was sized for, and it lowers CAP's capacitance, which lifts the peak by 9 mV at ff. A larger nulling resistor moves the zero with the high resistor corner, and at ss and ss_lowcap the gain then crosses unity near 280 to 290 MHz with too little margin, as an earlier attempt found (note "Nulling resistor too large for the idle load"). The larger capacitors keep the pair, its tracking and its headroom, and lower the crossover from 112 to 82 MHz at ff in the discharge. DUMP less CAP 4 ns into the charge moves from -12.1 to -15.8 mV at ff and the lag at the end of the charge from -20.6 to -23.9 mV, while the line departure becomes smaller at both corners. The buffer grows from 3,621.3 to 3,833.8 um2. The ff corner at 1.62 V and 85 C, outside the rows' corners, reads 70.8 deg (`signoff sim signoff/mustra.toml stability --corner ff --at vdd=1.62`, commit 367dd0a).

## Sign-off

The sign-off of commit a0f223f (`.ci/run` on a clean clone) against that of commit 98cf590, which had the old compensation and the opened loop:

| figure | tt | ss | ff | ss_lowcap |
|---|---|---|---|---|
| phase margin, worst state, 98cf590 (opened loop) | 78.7 deg | 90.8 deg | 68.8 deg | 81.6 deg |
| phase margin, worst state, a0f223f | 84.1 deg | 95.7 deg | 73.1 deg | 86.9 deg |
| gain margin, a0f223f | 13.1 dB | 11.6 dB | 14.7 dB | 11.0 dB |
| line departure, 98cf590 | -0.013 / +0.012 LSB | -0.015 / +0.019 LSB | -0.030 / +0.028 LSB | -0.026 / +0.017 LSB |
| line departure, a0f223f | -0.018 / +0.011 LSB | -0.031 / +0.039 LSB | -0.022 / +0.019 LSB | -0.016 / +0.011 LSB |
| memory spread, 98cf590 | 0.026 LSB | 0.044 LSB | 0.047 LSB | 0.0665 LSB |
| memory spread, a0f223f | 0.015 LSB | 0.031 LSB | 0.039 LSB | 0.0605 LSB |

The line departure grew at ss, to 0.039 LSB against the 0.1 LSB row, and fell at ff and ss_lowcap. The memory spread fell at every corner, and the row stays missed at ss_lowcap. Every other row holds as before.
