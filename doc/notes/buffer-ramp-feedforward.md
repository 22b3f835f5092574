# DUMP lagged CAP through the charge ramp

With the core as its load, DUMP fell about 97 mV below CAP when the fast current left it and then lagged CAP by about 85 mV through the whole 50 mV/ns ramp at tt, so the fast source's drain moved by that much when it was switched back to DUMP. The lag is the input error that the pair needs to carry the Miller current (0.13 pF at 50 mV/ns, about 6.5 uA, half the tail), and a faster loop could only have reduced it in proportion to the unity-gain frequency. A second 0.13 pF capacitor now runs from the input to the diode side of the first-stage load. On a ramp its current is mirrored onto the sink's gate, where it supplies the Miller current, so the ramp no longer needs an input error. The two capacitors are the same MIM size, so the cancellation holds at every corner. At tt the lag at the end of an 8 ns charge fell from -86 to -8 mV with the extracted core (`signoff sim signoff/mustra.toml stability --corner tt`). The dip when the fast current leaves is unchanged, because it is set by the sink's transconductance, and it now decays over the first 4 to 5 ns of the charge instead of settling into a constant lag.
