Design review
=============

The plan was reviewed before design work started, and a second reading of the plan and the specification added one more case. The later steps were reviewed the same way before they were built (DR10 to DR17 for the corners, layout, model and flow, DR18 to DR24 for the straight transfer, the trim and the drawn amplifiers, DR25 to DR36 for the channel that the quad copies and for the quad). Each finding below was worked by hand against the plan, and the plan or the design was changed where it failed. No limit of the specification was eased. The last column names the test or run that covers the finding. A row whose covering test belongs to a later part of the work says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The PHY latched a falling-edge coarse count on the raw HIT. A hit 40 ps before a falling edge gives CODE = CUT with the count already advanced, so the timestamp is one period wrong for a few percent of random hits. Hits lost during a conversion also overwrote the latched count.
     - serious
     - Nothing is latched on HIT. The PHY takes its rising-edge count where READY falls, at the edge that starts the discharge, and the timestamp uses the edge nearest the hit, C = C_D - 1 - [CODE > CUT].
     - Python calibration and code-density tests on hit ramps across both clock edges, with a swapped edge that must show up (``tests/test_calibration.py``, ``tests/test_code_density.py``). The logic bench around the model (``logic_bench``) sweeps the hit in 1 ps steps across the rising and the falling edge, with the hit flip-flop's clock-to-output and the synchroniser's setup as explicit delays, sends frames 67.2 ns apart so that hits fall in every state, and checks every timestamp against the hit within 1 LSB. Its run of 2026-12-20 (``signoff sim signoff/mustra.toml logic``) gave 0 failures, with worst errors of 0.50 LSB on the rising-edge sweep and -0.77 LSB on the falling-edge sweep.
   * - DR2
     - With end hits 50 ps inside the period and round intervals, an ideal converter already reads 1.03 to 1.10 LSB off after calibration, so the 1 LSB row could not close.
     - serious
     - End hits within 5 ps of the period ends (4.005 and 7.995 ns) and intervals of 4.8, 5.6, 6.4 and 7.2 ns. The quantisation then costs at most 0.85 LSB.
     - conv bench (``cal_error_tt`` with 5 mismatch samples, ``cal_error`` at every corner). The model covers every quantisation phase: ``make density-sweep`` puts 200,000 hits uniform over the period through the model at tt, and its worst calibrated timestamp error was 0.59 LSB with the parameters of the sign-off of commit f7ce955 (``doc/density-sweep.md``).
   * - DR3
     - An adc_bridge with a band between in_low and in_high passes an unknown state, and Icarus then sees two rising edges on one clock edge. A bridge also reports a crossing at the next time point, so a hit 5 ps before a clock edge can be seen after it.
     - serious
     - Every adc_bridge decides at VDD/2 exactly, every bridge and the d_cosim instance have explicit 1 ps delays, the RTL has a 1 ps timescale, and the bench places a PWL corner at VDD/2 on every HIT and CLK rising edge. A second corner 0.1 ps later was added, because the first time point after a corner otherwise lands 0.5 to 2.5 ps late.
     - conv bench: a conversion counts as good only if its charge window, taken on CHG, equals the programmed interval plus the common offset within 1 ps (``charge_window_spread_ps``).
   * - DR4
     - Long-channel pfet_01v8 has a threshold near 1.17 V at ss and -40 C, so a cascoded PMOS mirror with a cascoded NMOS transfer leg runs out of headroom, and the fast current falls 7 to 17 %.
     - serious
     - pfet_01v8_lvt cascodes on the fast array, uncascoded NMOS transfer units.
     - mirror bench, compliance of both currents over 0.30 to 0.85 V, run at ss with ``signoff sim`` because signoff runs the bench at tt only. At ss (nominal) I_F changed by 0.022 % and I_S by 0.48 % over that range, and the ratio was 31.78. ``bin_width`` at ss and ss_lowcap (125 ps).
   * - DR5
     - A unit's current spread is (2/V_ov) times its threshold spread. With the kit's constants, 6 and 10 um2 units give a ratio spread of 1.40 %.
     - serious
     - PMOS units of 16 um2 and NMOS units of 24 um2, every unit its own instance, no lvt device as a unit.
     - mirror bench, 30 fixed-seed samples (``ratio_sigma``); the planted fault that writes the fast array with m.
   * - DR6
     - A pfet_01v8 comparator pair at 0.40 V needs its source at VDD at ss, and the buffer's pair needs 0.80 V above the top of the swing. The MIM capacitance spreads +15 % and -14 %.
     - serious
     - VSTART = 0.35 V, pfet_01v8_lvt input pairs in the buffer and the comparator, the swing restated per corner.
     - stability bench, tracking sweep of the buffer at every corner; conv bench at ss.
   * - DR7
     - READY stays high through CHARGE with the old CODE, so a dead time taken at the first READY high after HIT reads 0 ns.
     - minor
     - CODE is taken at READY's rising edge. The dead time runs from HIT to the READY rise that follows READY's fall.
     - conv bench (``dead_time_ns``) and its post-processing tests.
   * - DR8
     - A comparator that never reports CAP above VSTART leaves a 127-cycle discharge that drags CAP toward 0 V and rails the buffer.
     - minor
     - The discharge aborts to RESET with CODE = 127 when no report of above comes within its first 3 cycles.
     - Icarus test of the control logic (``make test-rtl``), the logic bench around the model (a comparator forced low gives CODE 127 and READY back, and one stuck high saturates the counter at 127), and the held bench: the whole circuit on transistors with the comparator input held 50 mV below VSTART must give CODE 127 after at most 3 discharge cycles and raise READY again (rows ``held_code``, ``held_cycles`` and ``held_ready`` at every corner). At tt the discharge lasted 3 cycles and READY rose 28 ns after its fall (``signoff sim signoff/mustra.toml held --corner tt``, schematic core).
   * - DR9
     - The logic's power was budgeted at half its cost. A dfxtp_1 takes about 10 uW at 250 MHz from the clock alone.
     - minor
     - The logic is budgeted at 350 uW. Clock gating of the counter and the comparator synchroniser is the lever if margin runs short.
     - power bench (synthesised logic as kit cells, combined with the whole circuit by the measured busy fraction).
   * - R2.1
     - Slow devices do not come with high MIM capacitance only. At ss, 1.62 V and -40 C with the capacitance 14 % low, an 8 ns charge plus the synchroniser's 0.5 ns reaches about 0.85 V, and the buffer's tail leaves saturation. The sweeps stopped at 0.75 V.
     - serious
     - The buffer and both currents are budgeted and swept to 0.85 V at ss. The sign-off configuration adds a corner, ss_lowcap, with slow devices at 1.62 V and -40 C and low MIM capacitance, so every row is also judged there.
     - mirror bench (``if_change_pct``, ``is_change_pct``) and stability bench (``tracking_error_mv``) over 0.30 to 0.85 V; conv bench at ss_lowcap. The RTL has no setup or clock-to-output time, so the whole-circuit run's longest charge is 7.995 ns, and the 0.5 ns beyond it is covered by the block sweeps only.
   * - DR12
     - Supply and temperature move with ``signoff sim --at``, but res and cap are corner keys that it refuses, so the passives could not be crossed against the transistors. Two more corners in the sign-off configuration would have run every row and fault in CI.
     - serious
     - The crossed runs use a scratch configuration under ``build/`` that includes the sign-off configuration and adds the crossed corners. They run outside CI.
     - ``make crossed``, with its figures recorded in ``doc/crossed-corners.md``.
   * - DR14
     - The stability bench held the comparator's 8.3 us delay and hysteresis transient. With the drawn core and its bias in the deck, one run would take about 210 s, at every corner and again under the Miller-cap fault.
     - serious
     - The comparator's thresholds and delays are one of the model bench's block simulations (``benches/model_comparator.sp``), on the bias block's own ICMP, at every corner. The ``comparator`` deck now runs the drawn comparator on the bias block in its own configuration, ``signoff/mustra_comparator.toml``. The stability bench keeps the AC loop gain, the tracking sweep and the charge transient, with the core as the buffer's load.
     - CPU time printed by the stability, model and conv benches.
   * - DR15
     - The bin width is the period over MAX - MIN with whole codes, so it can only read 121, 125 or 129 ps and hides a ratio error of up to 3 %.
     - serious
     - The conv bench also prints the analogue stretch of every conversion, the discharge time from the slow switch to the comparator's trip over the steered charge window (``stretch_1`` to ``stretch_6``), and the slope between the two end conversions (``stretch_slope``), which the comparator delay does not enter. The core's own configuration holds the stretch of the drawn core alone (``stretch_bin``).
     - conv bench at every corner; stretch bench of the core configuration, which also prints how far six charges from 4 to 8 ns lie from a straight line (``line_above_lsb``, ``line_below_lsb``).
   * - DR16
     - DUMP was not at CAP when the fast current switched. With the core as the buffer's load at tt, DUMP fell 97 mV when the fast current left it and lagged CAP by 86 mV through the ramp, and at ff it lagged by 87 to 104 mV. The fast source's drain then moved by the lag at each switch.
     - serious
     - The lag was the input error that the pair needed to carry the Miller current on the 50 mV/ns ramp. A second 0.13 pF MIM from the buffer input into the diode side of the first-stage load now supplies that current, so the lag at the end of an 8 ns charge is between -9.4 and +8.0 mV at tt, ss, ff, ss_lowcap and ff at 1.62 V, and the worst phase margin is 70.6 deg. The dip at the start of the charge is set by the sink's transconductance and is unchanged. It decays over the first 4 to 5 ns, so the lag at the end of a 4 ns charge is still -3 to -64 mV, against -84 to -104 mV before.
     - stability bench with the drawn core as the load (``dump_lag_end_charge_mv``, ``dump_lag_4ns_charge_mv``) at every corner.
   * - DR17
     - The buffer's phase margin at ff, 1.62 V and 85 C was 64.1 deg in charge, close to the 60 deg limit, and the drawn core adds load.
     - minor
     - The crossed corners are run for every block, and the stability bench loads the buffer with the drawn core. With the feed-forward capacitor the margin there is 70.6 deg in charge.
     - ``make crossed`` (``doc/crossed-corners.md``); stability row at every locked corner.
   * - DR10
     - The power bench was to read the flow's routed netlist. sign-off starts power and flow side by side, each in a folder that it empties first, so on a clean clone the netlist does not exist when power looks for it.
     - serious
     - The power bench keeps its own Yosys netlist. Its two decks are plain ngspice decks in ``benches/`` (``power_logic.sp``, ``power_top.sp``), and the script only synthesises the logic, writes the top netlist and joins the figures.
     - power row in CI on a clean clone. The run of 2026-12-20 (``signoff sim signoff/mustra.toml power --corner tt``) gave 0.416 mW.
   * - DR11
     - Code density with whole-code MIN and MAX. At 31.78 codes a period the two partial end bins fold into one bin up to 1.74 LSB wide, a DNL of +0.74 for a fifth of the offsets; with 32.1 codes and slivers at both ends, MAX - MIN = 33 and the DNL is -0.90.
     - serious
     - MIN and MAX are fractional code positions from the end bins' counts, MIN + 1 - n_MIN/n and MAX + n_MAX/n with n the mean count of a whole code, so MAX - MIN is the true stretch. With fractional ends a code is taken at the middle of its bin in the timestamp.
     - Python tests on synthetic ramps of 31.78 and 32.1 codes a period with slivers at both ends, which also show that whole codes would fail (``tests/test_code_density.py``); dnl row of the model bench at every corner.
   * - DR13
     - A logic fault that drops one stage of the comparator synchroniser only lowers every CODE by one. MIN, MAX and CUT move with it, the timestamp does not, and no bench can catch it.
     - serious
     - The planted logic fault ends the charge one clock edge late (a second hit-synchroniser stage), which moves C_D and every timestamp by a period. The logic bench checks each timestamp against the programmed hit time.
     - ``tests/faults/charge_one_edge_late.patch``, caught by ``logic_bench``. In a patched copy the logic bench reported 7628 failures.
   * - DR18
     - The transfer bowed. On transistors with the extracted core, 13 intervals from 4 to 8 ns departed from the line through their ends by up to 0.33 LSB at tt and 0.51 LSB at ff, and one of 30 mismatch samples read 1.2 LSB at tt. Two causes. DUMP dipped 92 mV when the fast current left it and was still 32 mV below CAP 4 ns into the charge, so CAP's step when the fast current returned to DUMP depended on the charge's length (-5.2 mV after 4 ns, -2.1 mV after 8 ns). The fast switch, with its gate at 0 V, was saturated at the bottom of the swing and in triode near the top, so the capacitance that the fast current charged rose from 1.270 to 1.328 pF over the swing.
     - serious
     - Both causes are mended where they arise. The buffer carries a replica of the fast current (11 units, about 62 uA at tt, cascoded) that is steered off its output to VDD while the fast current is on CAP, so its output sink keeps about 25 uA in every state and DUMP need not move when the charge starts (``doc/notes/buffer-replica-overlap.md``). The fast switches' gates are pulled down to VON instead of VSS, one nfet_01v8_lvt V_GS below a copy of VCP (about 0 V at ss, 0.23 V at tt and 0.54 V at ff), so the on switch stays saturated over the swing (``doc/notes/fast-gate-on-level.md``). In the sign-off of commit f7ce955 DUMP less CAP 4 ns into the charge is -5.2 mV at tt and -12.5 mV at ff (-31.6 and -57.1 mV before), the stretch bench's line departure is within -0.090 to +0.071 LSB at every corner (-0.28 to +0.23 LSB at ff before), and the model's INL is at most 0.13 LSB (0.45 LSB at ff before). All 30 mismatch samples of ``make mismatch`` meet 1 LSB (0.4 to 0.8 LSB). The goal of 0.1 LSB is missed at the crossed corner of fast devices at 1.62 V and 85 C (-0.146 to +0.116 LSB).
     - Stretch bench in ``signoff/mustra.toml`` at every corner (project rows ``line_above`` and ``line_below`` at 0.1 LSB), the density bench's INL (project row ``inl_straight`` at 0.2 LSB), ``make mismatch`` (``doc/mismatch.md``) and ``make crossed`` (``doc/crossed-corners.md``).
   * - DR19
     - CI time. Under the DNL fault the model bench reran its 400 s transistor conversion at every corner, and the step added a trim search and two extracted amplifiers with no budget.
     - serious
     - The model bench is split into density (block simulations, the model and 20,000 hits, for DNL and INL) and model (block simulations, the model's six conversions and the same six on transistors, for the agreement), which share no results, so the comparator-tail fault reruns only density. Every new bench prints its CPU time (``analysis_cpu_s``, ``trim_cpu_s``), the configurations run side by side in ``make signoff``, and the trim search leaves out its second transient pair when the nominal code is already the nearest. One conversion with the core and both amplifiers drawn took 210.2 s of analysis time at tt (``signoff sim signoff/mustra.toml conv --corner tt --samples 0`` on commit 427554d, run beside the density bench). In that sign-off the density bench took 167 to 281 s of analysis time, the model bench 638 to 733 s and the trim bench 57 to 102 s, and ``.ci/run`` took 26.4 minutes on 8 cores on a clean clone.
     - CPU time printed by each bench; the time of ``.ci/run`` on a clean clone.
   * - DR20
     - A trim aimed at one charge's ratio of discharge to charge time carries the switches' offsets, about 1 % away from the slope that sets the bin, so a port could meet a 0.25 % residual with its bin three codes off.
     - serious
     - The trim bench takes the stretch as the slope between an 8 ns and a 4 ns charge, with the charge windows as programmed and the steered windows checked against them within 30 ps. It tabulates I_F over the 32 codes at an operating point, scales the simulated stretch at code 16 by each code's I_F, and confirms the nearest code with a second pair.
     - Trim rows at every corner and over five samples at tt (``trim_residual``, ``trim_code``, ``trim_monotonic`` and their ``_samples`` rows), and ``make crossed``.
   * - DR21
     - A change that missed a met row could be listed as pending, which ends SIGNOFF OPEN with exit 0, so CI would pass with a locked row missed.
     - serious
     - ``signoff/pending`` is empty. Every configuration must end SIGNOFF PASS.
     - ``signoff run`` of every configuration in CI.
   * - DR22
     - The line departure was to be judged in the core's configuration, which simulates the buffer's schematic, while half of the bow came from the buffer's recovery.
     - serious
     - The stretch bench also runs in ``signoff/mustra.toml``, where the core, the buffer and the comparator are simulated from their extractions and ss_lowcap is a corner, and its line departure is held there to 0.1 LSB.
     - Project rows ``line_above`` and ``line_below`` in ``signoff/mustra.toml``.
   * - DR23
     - The Miller-cap and comparator-tail faults patched the blocks' schematics, which no longer simulate once the blocks are drawn, so the faults tested nothing.
     - serious
     - Each fault patches the block's layout script and rebuilds the GDS (``build = "make gds"``). The Miller capacitor is drawn 4 by 4 um instead of 8 by 8 um, which took the phase margin at tt from 77.5 to 34.8 deg in a patched copy. The comparator's tail devices are drawn 0.75 um wide instead of 6 um, which took the model's DNL at tt to 11.1 LSB in a patched copy. A tail of 0.5 um, the same width as the fault on the undrawn comparator, stopped the density bench's steering fit instead, because the comparator fell only after the steering deck's 300 ns discharge, and the fault check does not count a bench that stops as a failed row.
     - The faults check of ``signoff run signoff/mustra.toml``.
   * - DR24
     - ``scripts/model_bench.py`` fitted its steering steps with a Python copy of the equations that ``model/mustra_analog.sv`` solves, and no test held the two together.
     - minor
     - ``tests/test_model_equations.py`` runs the model in Icarus (``tests/rtl/model_equations_tb.sv``) and the Python copy on the same parameters, the typical file and a copy with unequal tables and steps, over charges of 4, 5.3, 6.7 and 8 ns and a discharge run down to the sink's floor, through the reset. The two agree within 20 uV (16 nV in the run of commit 6b3f6fb), and the test also shows that a factor of 2 or a swapped sign in five of the parameters moves the Python copy far outside that tolerance.
     - ``tests/test_model_equations.py``.
   * - DR25
     - VSTART is shared by the four ports of the quad. A reset closes with CAP 16 to 24 mV below VSTART and takes its charge from the pin, which dips by about 1.3 mV for a few ns. A port hit in that dip opens its reset switch on the dipped level and trips against the recovered one: 35 fC taken out of the pin 1 ns before a hit moved one channel by -0.40 / -0.42 / -0.37 LSB at tt / ss / ff, three ports' charge by about -1.1 LSB. It comes at random times, so no calibration removes it.
     - serious
     - Each channel resets to and compares against its own copy of VSTART (``cells/mustra_vstart.spice``). The pin reaches the copy through a 250 kohm and 2 pF filter, a slow loop sets the copy's level, and an nfet follower with 25 uA answers the channel's own reset. The copy draws about 35 uA. 16 ns after its own reset the copy lies 64 uV (tt) and 100 uV (ss) from its later level, against the 0.1 mV aimed at (``doc/notes/vstart-copy.md``).
     - ``pin_kick_hit``, ``pin_kick_trip`` and ``pin_kick_reference`` at tt and ss (``benches/pin_kick.sp``), ``vstart_stability`` at every corner (the stability bench opens the copy's loop at its feedback pin). The quad's crosstalk rows come with the quad.
   * - DR26
     - Shared bias voltages would carry one channel's kicks into the others: over one 8 ns conversion VGN rises 1.1 / 2.3 mV (tt / ss), VCP moves -4 to +6.5 mV, VCN up to 47 mV and VON 22 mV.
     - serious
     - The single channel is a level of its own, ``cells/mustra_channel.spice``, with its own bias fed by a reference-current pin, so that the quad can share a current and not voltages. ``mustra_top`` is one channel and the single-channel logic, with its ports unchanged. The distributor and the quad's rows come with the quad.
     - Every whole-circuit bench simulates the channel level. The quad's crosstalk rows and ``quad_startup`` come with the quad.
   * - DR27
     - A deck holds one Icarus d_cosim, so four ``mustra_ctrl`` instances cannot each have their own.
     - serious
     - Not part of the single channel. The quad's logic goes behind one wrapper with one input and one output vector.
     - The quad's smoke deck, with the quad.
   * - DR28
     - A spread of four ports' trip times for one hit on all four is zero by construction without mismatch.
     - serious
     - Not part of the single channel. Each crosstalk figure is a port's shift against itself converting the same interval alone in the same deck, with the ports at different intervals and trim codes. The pin-kick bench already measures this way, against the same channel's undisturbed slots.
     - The quad's crosstalk rows, with the quad.
   * - DR29
     - A drawn channel listed in place of its children would hide their layouts.
     - serious
     - Not part of this step. The channel stays a level, never listed as a cell, and its children stay listed with their layouts.
     - The drawn channel's configuration, when the channel is drawn.
   * - DR30
     - CI cost. A clean-clone CI took 44 minutes on 8 cores and about 290 CPU-minutes of ngspice, half of it the conv bench and the model bench's own conversions, before the quad adds its own.
     - serious
     - Every ngspice run's CPU is logged by ``scripts/cpu/ngspice`` and summed by ``scripts/cpu_table.py`` at the end of ``.ci/run``, beside the parent commit's CI (``doc/ci-cpu-reference.csv``). KLU and a 400 ps maximum step where each bench's figures held within their tolerance, a 50 mV grid for the stability bench's tracking sweep, and the Miller-cap fault judged by the buffer configuration's phase-margin row instead of the whole circuit's stability bench (``doc/simulation-cost.md``). One transistor run for the conv and model benches was not found within the rule that benches share no results. The sign-off of commit 98cf590 took 14,730 s of ngspice CPU against the parent's 15,640 s, 0.94 against the aim of 0.7. The parent's own benches came to 0.71 and the new hit_memory and pin_kick benches added 3,584 s, so the aim is missed and stands in the pending list.
     - The CPU sum that ``.ci/run`` prints.
   * - DR31
     - A conversion remembered the hits before it: six identical 5.6 ns conversions 380 ns apart drifted by 0.037 / 0.077 LSB (tt / ss), a conversion after 4 us of rest read -0.035 / -0.062 LSB against the steady state.
     - serious
     - The slow node was VGN with IREF, about 700 ns, and two groups kicked it in every conversion: the on-level follower's sinks, near triode with their gates on VGN, and the slow cascode, in triode at the bottom of the swing, so that the slow units' drain followed CAP. The follower's sinks have their own diode, VGN a 2.1 pF capacitor in place of their gates, and a shorter VCN diode keeps the slow cascode saturated (``doc/notes/hit-memory.md``). The spread fell from 0.072 / 0.195 LSB to 0.026 / 0.044 LSB at tt / ss, with 0.047 LSB at ff, in the sign-off of commit 98cf590. At ss_lowcap it reads 0.0665 LSB against 0.05 LSB there, and 0.0605 LSB in the sign-off of commit a0f223f, and the row stands in the pending list with its attempts. What is left comes at the shortest spacing and where a trip sits near a clock edge, so that the synchronised reset starts a cycle later.
     - ``hit_memory`` and ``hit_memory_settle`` at every corner (``benches/hit_memory.sp``).
   * - DR32
     - A hit_memory row around a short train and 2 us of rest would read about 0.02 LSB and pass while rest and train differ by 0.077 LSB at ss.
     - serious
     - The rested case is the first conversion from the operating point, the trains run until their last two conversions agree within 0.005 LSB (a row of its own), and the row is the spread over the rested conversion, a 380 ns train and a train at the shortest spacing.
     - ``hit_memory``, ``hit_memory_settle``.
   * - DR33
     - A crosstalk row against the victim's previous conversion reads the victim's own memory, always with the same sign.
     - serious
     - The pin-kick bench converts a 7.995 ns interval in a train at 352 ns, six slots to settle it, and takes its references from undisturbed slots before and after the two disturbed ones. Their difference is held to 0.01 LSB. The quad's rows follow the same rule.
     - ``pin_kick_reference``; the quad's rows, with the quad.
   * - DR34
     - An IP that sinks IREF cannot feed a channel that sinks its reference too without a fold, whose headroom at ss is tight.
     - serious
     - Not part of the single channel, which sinks its reference as before. The distributor folds, with its headroom written beside its devices.
     - ``quad_reference`` and ``quad_startup``, with the quad.
   * - DR35
     - Every bench ties VSS to ideal ground and the logic draws no supply current through its bridges, so no deck can show ground bounce.
     - serious
     - Not part of the single channel. The quad's decks get a supply network and the logic's supply current as sources.
     - The quad's crosstalk rows, with the quad.
   * - DR36
     - The CPU budget did not close once the quad's decks were counted.
     - serious
     - A CPU table of the parent's CI by bench, corners and fault reruns included, was written before any bench changed (``doc/simulation-cost.md``), and CI prints this run's sum beside it.
     - The two CPU sums of ``.ci/run``.
   * - DR37
     - Loop benches drove the opened feedback gate from a source, taking its load off DUMP: 68.8 deg read, 59.2 true at ff (discharge from CAP's peak).
     - minor
     - Double injection at the gate; compensation capacitors 0.2 pF.
     - ``stability_discharge_peak``
   * - X1
     - Crossed corner. Fast devices at 1.62 V and 85 C (ff process, low passives), where the buffer has its least margin and the largest lag.
     - check
     - Every row met. The buffer's worst phase margin is 70.8 deg (discharge), the tracking error 1.6 mV and DUMP less CAP at the end of the charge -20.6 mV. The conversion gave a calibrated error of 0.6 LSB and a bin of 125 ps, and the trim chose code 18. The stretch bench's line departure, +0.116/-0.146 LSB, misses the 0.1 LSB goal at this corner alone. No block was changed for it.
     - ``make crossed`` (``doc/crossed-corners.md``), outside CI.
   * - X2
     - Crossed corner. Slow devices at 1.62 V and 85 C (ss process, high passives), where the slow current's compliance is worst.
     - check
     - Every row met. The slow current moves by 2.0 % over 0.30 to 0.85 V, and the stretch slope reads 32.6, so the bin is 121.2 ps and the calibrated error 0.8 LSB. The trim chose code 11. No block was changed for it.
     - ``make crossed`` (``doc/crossed-corners.md``), outside CI.
   * - X3
     - Crossed corner. Fast devices at 1.98 V and -40 C (ff process, low passives).
     - check
     - Every row met, with a calibrated error of 0.4 LSB, a bin of 125 ps and a worst phase margin of 84.5 deg. The trim chose code 11. No block was changed for it.
     - ``make crossed`` (``doc/crossed-corners.md``), outside CI.
   * - X4
     - Crossed corner. Slow devices with low resistors and capacitors (ss process, 1.62 V, -40 C), the passives against the transistors.
     - check
     - Every row met, with a calibrated error of 0.4 LSB, a bin of 129.0 ps and a worst phase margin of 78.5 deg. The trim kept code 16. No block was changed for it.
     - ``make crossed`` (``doc/crossed-corners.md``), outside CI.
   * - X5
     - Crossed corner. Fast devices with high resistors and capacitors (ff process, 1.98 V, 85 C), the passives against the transistors.
     - check
     - Every row met, with a calibrated error of 0.4 LSB, a bin of 121.2 ps and a worst phase margin of 89.1 deg. The trim chose code 9, the lowest of any corner. No block was changed for it.
     - ``make crossed`` (``doc/crossed-corners.md``), outside CI.
