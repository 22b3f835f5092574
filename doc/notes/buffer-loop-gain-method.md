# Closed-loop gain reading failed with the feed-forward

The stability bench read the loop gain as v(dump)/(v(cap)-v(dump)) with the loop closed and CAP driven through 1 kohm. That ratio is the loop gain only while the input reaches the output through the pair alone. Once the ramp feed-forward capacitor joined the input to the first-stage load, it read 45 deg in discharge at tt, while the loop opened at the feedback gate had 89 deg. The feedback wire is now a metal resistor (RFB), which the bench opens for the AC analysis while an inductor carries the operating point to the pair's gate and a capacitor drives it. CAP is held by an inductor only, so it floats as in the circuit. On the buffer without the feed-forward the two methods agreed within 4 deg (idle 96.8 against 100.8 deg, charge 89.9 against 89.2 deg, discharge 98.7 against 102.8 deg at tt, schematic core).

The drive block was left out of this bench, because with it most operating points of the tracking sweep fell back to gmin stepping and the sweep took minutes. The switch gates are driven from sources through 500 ohm with the 130 ps overlap that the drive gives at tt. The sweep still falls back to gmin stepping at many points, so it steps CAP by 10 mV.

That opened loop later proved to read 8 to 9 deg high, because it took the feedback gate's load off DUMP. The benches now keep the loop closed, inject at the gate and carry the drive on static logic levels (note "Buffer loop read high with its feedback gate off DUMP").
