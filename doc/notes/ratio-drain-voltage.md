# Systematic ratio error from the slow units' drain voltage

The first cut (NMOS units W = 1.5 um, L = 16 um, slow units at 0.265 V of drain voltage) gave I_F/I_S = 32.43 at tt and 32.70 at ff in the mirror bench, 2.2 % above 32. The transfer units have no cascode, so their drain sits at VGP, which moves from 0.27 V (ss) to 0.80 V (ff), while the cascoded slow units sat at 0.265 V, still on the knee of their output curve (the unit current rises about 2 % from 0.25 V to 0.35 V of drain voltage and about 0.3 % per 0.1 V after that). Lengthening the NMOS units to L = 20 um and raising VCN so that the slow units sit near 0.37 V at tt brought the ratio to 31.78, 32.18 and 32.36 at ss, tt and ff. The cost is the slow sink's compliance at the bottom of the swing, where the cascode leaves saturation: I_S drops 0.5 % (ss) to 1.6 % (ff) at CAP = 0.30 V, and at most 0.6 % at or above 0.35 V.

A smaller part of the error came from the PMOS diode's cascode, which was 1 um wide while the fast cascodes were 8 um wide at the same current density. The narrow device has a different threshold, so the diode units sat 50 to 70 mV away from the fast units in drain voltage. The fast cascodes are now built from the same 1 um finger.
