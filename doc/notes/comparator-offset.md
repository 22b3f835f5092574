# Comparator offset with its smallest loads

With first-stage loads and second-stage mirrors of 0.25 to 0.5 um2, one of five fixed-seed mismatch samples of the stability bench at tt never tripped on the discharge ramp, which then ended 25 mV below VSTART. A 20-seed run of the comparator alone gave an offset sigma of 9.4 mV, set by those small NMOS devices rather than by the input pair. The loads and mirrors now have 1.5 times the width and length (about 1 um2 each), which gave a sigma of 7.2 mV in the same 20 seeds, and the delay at ff rose from 9.3 to 10.3 ns. The bench ramps now run 40 mV below VSTART. The offset is the same in every conversion, so calibration takes it out, but a negative offset lengthens the discharge (the worst of the five samples now trips 12 mV low, with 17 ns of delay).
