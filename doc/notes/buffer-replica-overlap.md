# Replica sink tied VDD to DUMP through the drive overlap

The buffer's replica of the fast current is an NMOS sink, cascoded, whose drain node (STEER) is switched to OUT while the fast current is in DUMP and to VDD while it is on CAP. The first version drove the two NMOS switches from the fast pair's gates inverted, so that both were on through the drive's 130 ps overlap and the sink never floated. With both gates at VDD, the supply switch held STEER near 0.85 V and the out switch passed that straight into DUMP, which sat at 0.35 V. DUMP rose 123 mV above CAP 0.2 ns into the charge, and DUMP less CAP 4 ns into the charge was still -22.1 mV (stability deck at tt with the schematic buffer, the first from a transient probe of its deck).

The supply switch is now a weak device (0.5/0.5 um) driven by FDUMP_B itself, and the out switch by FDUMP_B inverted. The supply side turns on as the fast current leaves DUMP and the out side turns off one inverter delay later. The weak switch pulls STEER only to about the level of OUT at the start of a charge, so little current reaches DUMP while both are on. FCAP_B is not used inside the buffer.

A replica of the fast current alone was not enough. DUMP's own load (its wiring, the switches and the Miller capacitor) draws about 17 uA on the 50 mV/ns ramp at tt, so the output sink still had to fall from about 29 to 12 uA, and DUMP lagged CAP by 20 mV 4 ns into the charge. The replica is 11 units (about 62 uA at tt) and the pull-up 7 units (44 uA), so the output sink stays near 25 uA in every state.

The lag that remained followed the first-stage load diode, whose node carries the 0.13 pF feed-forward capacitor and settled over about 2 ns. With a 12.5 uA tail DUMP less CAP was -11 mV at the end of a 4 ns charge and -4.5 mV at the end of an 8 ns charge (a transient probe of the core's stretch deck at tt with the drawn buffer). An 18.75 uA tail shortens that settling, so the lag is flat through the ramp (-5.8 and -5.1 mV 4 and 8 ns into the charge, a transient probe of the stability deck at tt with the schematic buffer), and the phase margin rises at every corner.
