# CAP floated at the operating point

The first whole-circuit conversions at tt read codes near 63 at 4 ns and 102 at 8 ns, and the 8 ns conversion swallowed the next hit. The fast current was about 90 uA instead of 50 uA for the first microseconds of the run.

Every bridge output is 0 at the operating point, before the logic has run. With the reset command active high, CAP floated and the operating point put it and DUMP near VDD. The reset then pulled them down within a few nanoseconds, the fast array left triode, and the gate-drain capacitance of its 128 units pulled VGP down by about 0.1 V. VGP sits on a diode with about 17 pF of gate load, so it needed microseconds to recover.

The reset command now leaves the logic active low (RSTC_B), so an all-zero logic word means IDLE with CAP held at VSTART. The operating point is then the idle state, VGP starts at its settled value, and the codes came out at 37 and 69 (conv bench, tt, nominal).
