# Fast gate pull-up doubled the bow at ss_lowcap

The fast switches' gates are pulled down to VON, one nfet_01v8_lvt V_GS below VCP, instead of VSS. In the first version the drive's new output stage had a single pull-up of W = 3.36 um, twice as strong as the series pair of the NOR that had driven the gates. With the core and buffer extracted, the stretch bench then read -0.116/+0.075 LSB at ss_lowcap, where it had read -0.044/+0.033 LSB before the change, although VON is within 6 mV of VSS at that corner (`signoff sim signoff/mustra.toml stretch --corner ss_lowcap`). The faster edges on FCAP_B and FDUMP_B, which the buffer's sink step also follows, were the only change there. Both pull-ups are now W = 1.68 um, and the same bench read -0.056/+0.043 LSB.

The follower also took its gate from VCP at first. Each fast gate edge lifts VON by about 10 mV through the decoupling capacitor, and the follower's gate capacitance carried part of that step to VCP, which rose by about 4 mV at the charge start at ss_lowcap and recovered over some 30 ns. The cascodes' source nets follow VCP. The follower now has its own VCP diode (VCPR). This moved the stretch bench at ff from -0.131/+0.095 to -0.104/+0.081 LSB, which is within the bench's numerical spread, and left ss_lowcap unchanged.
