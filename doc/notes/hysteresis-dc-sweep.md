# Hysteresis read as zero from DC sweeps

The comparator's hysteresis was first read from an upward and a downward .dc sweep, which gave 3.2 mV when ngspice was run by hand and 0 mV under signoff sim on the same deck. Signoff runs ngspice in its hsa compatibility mode, in which a DC sweep did not carry the comparator's state from one point to the next, so both sweeps tripped at the same point. The stability bench now reads the hysteresis from a transient triangle at 0.01 mV/ns, slow enough that the lag of the second stage adds only about 0.3 mV.
