# The counter missed the clock at the slow corner

The first routed run of the control logic on a 50 x 50 um die had a setup slack of -0.042 ns at the slow corner (ss, 100 C, 1.60 V, with the 5 % derate). Synthesis had mapped the 7-bit counter onto the kit's half adders, which ripple the carry through every bit. The flow now runs with an empty ADDER_MAP_FILE, so synthesis builds the increment from plain gates with a shorter carry, and the die is 70 x 70 um. In the flow bench run of 2026-12-20 (`signoff sim signoff/mustra.toml flow`) the setup slack was then +0.377 ns at the slow corner and the hold slack +0.213 ns at the fast one.
