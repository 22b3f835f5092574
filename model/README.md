# Real-number model

`mustra_analog.sv` stands for the analogue part of Mustra around the control logic `rtl/mustra_ctrl.sv`. It takes the logic's commands (chg, dis and rstc, where rstc high closes the reset switch) and returns the comparator's output (comp high when CAP is above VSTART). CAP follows

- dV/dt = I_F(V) / C_charge(V) while the fast current is steered onto it,
- dV/dt = -I_S(V) / C_discharge(V) while the slow current is,
- a relaxation to VSTART with tau = R_on C while the reset switch is closed.

Each command edge moves its switch after the drive's delay. The fast switch adds a voltage step when it turns on, and another when it turns off, which depends on how long the charge lasted, because DUMP's lag behind CAP decays through the first nanoseconds of a charge. The comparator trips at VSTART + offset ± hysteresis/2 and its output follows after a delay that depends on the input slope, interpolated in log slope. The model is event driven. Between events the voltage follows one equation, whose time of flight is tabulated on a 1 mV grid when the parameters are read, so a crossing time is two table look-ups. Where two switches overlap for a few hundred picoseconds, the slope at the start of the overlap is used.

## Parameters

The parameter file is named by `+model_params=FILE`. Each line is a name and one value, or a name and the values of a table, and lines starting with `#` are comments. A missing, repeated, unknown or garbled entry stops the simulation. `scripts/model_bench.py` writes the file from the block simulations of its corner (params.txt in the run folder of the density bench and of the model bench, which each run their own block simulations), and `params_tt.txt` is the density bench's file from the typical corner.

| name | unit | content | block simulation |
|---|---|---|---|
| vstart_v | V | start voltage | |
| current_v, fast_ua, slow_ua | V, uA | I_F and I_S against CAP, which DUMP follows | benches/model_currents.sp, DC sweep |
| reset_ohm | ohm | reset switch resistance | benches/model_currents.sp, DC sweep across VSTART |
| capacitance_v, charge_pf | V, pF | capacitance on CAP with the fast current steered onto it | benches/model_capacitance.sp, AC admittance at 10 MHz |
| discharge_pf | pF | the same with the slow current, scaled to the time that the long discharge takes between the table's levels | benches/model_capacitance.sp at 1 MHz, benches/model_steering.sp |
| comparator_offset_mv, comparator_hysteresis_mv | mV | mean and difference of the rising and falling thresholds | benches/model_comparator.sp, a triangle of +-30 mV at 0.02 mV/ns |
| comparator_rise_slope_mv_ns, comparator_rise_delay_ns | mV/ns, ns | delay of a rising output edge against the input slope | benches/model_comparator.sp |
| comparator_fall_slope_mv_ns, comparator_fall_delay_ns | mV/ns, ns | the same for a falling edge | benches/model_comparator.sp |
| fast_on_ps, fast_off_ps, slow_on_ps, slow_off_ps, reset_on_ps, reset_off_ps | ps | delay from a command edge to its switch gate's edge at VDD/2 | benches/model_steering.sp |
| fast_on_step_mv | mV | step when the fast current reaches CAP, with the reset switch opening | benches/model_steering.sp, fitted to the charge ramps |
| end_charge_ns, end_step_mv | ns, mV | step when the fast current leaves CAP, against the charge's length | benches/model_steering.sp, fitted to the discharge ramps |

The fit of the steering steps in `scripts/model_bench.py` uses a Python copy of the equations above (`AnalogModel`). `tests/test_model_equations.py` holds the two together: it runs this model in Icarus through `tests/rtl/model_equations_tb.sv` and the Python copy on the same parameter files, over charges from 4 to 8 ns, a discharge down to the sink's floor and the reset, and requires them to agree within 20 uV.

The comparator simulation drives its input with a current into the capacitance on CAP, at the slopes that the corner's currents give, so that the comparator's own pull on its input is that of the whole circuit. The steps are fitted where the buffer has settled, 18 to 29.5 ns after the charge ends, so they also carry what the buffer's transient leaves behind.

## Testbench

`mustra_model_tb.sv` runs the logic and the model with the clock's rising edges at 1 ns + k x 4 ns. With `+intervals` it converts the six intervals of the conversion bench and prints one line for each, `conversion N DELTA_PS CODE TRIP_PS`, where TRIP_PS is the comparator's fall after the discharge started. With `+density=N +seed=S +raw=FILE` it places N hits 100 periods apart, each at a phase uniform over the period from a 64-bit linear congruential generator seeded with S, and writes the raw code-density record:

```
mustra code density v1
period_ps 4000
first_edge_ps 1000
hits N
<hit_time_ps> <code> <ready_edge>
end
```

where ready_edge is k of the rising edge at first_edge_ps + k x period_ps at which READY fell. `make model` compiles the testbench into build/model/, and `make density-sweep` runs five such records of 40,000 hits at tt and writes doc/density-sweep.md.

## Fidelity

The model bench compares the model's six conversions at each corner with the same conversions on transistors (the whole circuit with the extracted core). The figures below are from the model bench's runs of 2026-12-20 at tt, ss, ff and ss_lowcap (`signoff sim signoff/mustra.toml model --corner C`), with the triangle of the comparator simulation at its earlier +-8 mV. The sign-off of commit 1e7ec0b, with the present triangle of +-30 mV, put the trip times of the model and the transistors within 0.05 of a code of each other at every corner. In the steering block simulation the model's trip after the long discharge lands within 25 ps of the comparator's. Against the whole circuit the model's trips lie within 0.35 ns of discharge time (0.09 LSB) at every interval and corner, up to 0.17 ns early at tt and up to 0.33 ns late at ss and ss_lowcap, so the calibrated fractions agree within 0.05 LSB. A whole code can still differ by one where the transistors' trip falls within that margin of a clock edge. The cause of the remaining offset is not proven. The block simulations do not reproduce the whole circuit's history (the previous conversion 380 ns earlier, the slow bias nodes, the logic's bridges), and a discharge that follows charges 60 ns apart already differs from one after a single charge by about 0.1 mV.
