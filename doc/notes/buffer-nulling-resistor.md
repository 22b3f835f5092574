# Nulling resistor too large for the idle load

Raising the nulling resistor from 8 to 12 um of res_high_po (about 11 kohm) improved the phase margin with the charge load, where the sink carries only about 23 uA, but the idle and discharge loops crossed unity near 450 MHz with 31 degrees of margin at ss. With the sink at 75 uA the zero moved well below the crossover and held the gain up to where the gate pole and the parasitic poles sit. The resistor is back at 8 um, about 1/gm of the sink in charge, and the worst margin is now that of the charge load.
