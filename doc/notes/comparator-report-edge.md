# Comparator report reaches the state machine one edge late

The first conversion test placed the latest comparator rise that should still pass the 3-cycle check at 1.5 cycles after the discharge start, and the logic aborted with code 127. The state machine samples the output of the second synchroniser flop, so a comparator edge reaches it at the third rising CLK edge after the edge that the first flop catches. A report of CAP above VSTART therefore counts for the check only if the comparator rises within about one cycle of the discharge start, which it does in a normal conversion because it trips during the charge. The test was wrong and the logic is unchanged. The test now places the passing rise 0.5 cycle and the aborting rise 1.5 cycles after the discharge start.

For the same reason, a comparator that falls t after the discharge start gives CODE = ceil(t/T) + 1, with T = 4 ns.
