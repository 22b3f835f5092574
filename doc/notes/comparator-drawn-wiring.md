# Comparator slowed by its drawn wiring

The first drawing of the comparator kept the schematic's sizes, a 12.5 uA tail, second-stage mirrors as wide as the first-stage diodes and a first inverter of L = 0.5 um. Its extraction added 8 to 20 fF of wiring to each inner node, which the schematic had never carried. The comparator bench read a delay of 15.1 ns from the VSTART crossing at tt, against 8.6 ns on the schematic, and the schematic itself read 10.3 ns at ff.

The tt deck of that run was rerun in ngspice with the extracted wiring of one group of nodes at a time and none elsewhere. With no wiring at all it read 8.5 ns. The wiring on SECOND and P alone added 5.2 ns, that on OUTB and OUT 2.0 ns, and that on A and B 1.0 ns. SECOND and P are driven by a few uA and swing about 0.8 V before the first inverter switches, so their capacitance sets most of the delay.

Three sizes changed. The tail is 18.75 uA (two devices of W = 6 um against the 4 um bias diode), the second-stage mirrors are twice the diodes' width, and the first inverter is L = 0.15 um, because its gate was a large part of the load on SECOND. The second stage was also moved to its own section of the routing channel, where it has no first-stage trunks, so its stubs are shorter. The comparator now draws about 55 uA instead of 29 uA.

With the comparator drawn and extracted, `signoff run signoff/mustra_comparator.toml` reads a fall delay of 8.0, 8.3 and 9.4 ns from the falling threshold at tt, ss and ff, and a hysteresis of 3.3, 2.8 and 4.1 mV.
