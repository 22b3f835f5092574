# Charge windows moved by 2 ps from hit to hit

With a PWL corner at VDD/2 on every HIT and CLK edge, the charge window still differed from the programmed interval by 180 to 184 ps from one conversion to the next, against a 1 ps check.

An adc_bridge sees a crossing only at the first time point after it, and ngspice makes that first step after a corner a tenth of the gap to the next corner. Hits 5 ps from a clock edge got a 0.5 ps step and the others a 2.5 ps step.

Each rising edge of HIT and CLK now has a second corner 0.1 ps after the one at VDD/2. Every crossing is then seen within about 0.01 ps, and CHG rose and fell exactly 27.0 ps after its HIT and CLK edges in every conversion (stand-in blocks, tt). A first attempt at the same figure also suffered from ngspice's echo, which prints six digits, so the bench writes edge times relative to each hit.
