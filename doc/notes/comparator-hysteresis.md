# Comparator hysteresis from the load ratio

The first comparator took its hysteresis from a cross-coupled NMOS pair larger than the diode loads. In weak inversion the hysteresis was far too steep in the ratio: 1.1 gave 6 mV at tt and 2.6 mV at ff, 1.3 gave 33 mV. After the charge the latched first stage held the input side near 0.13 V, and the delay on the 1.56 mV/ns ramp was 13 to 15 ns. The cross pair is now half the diode, which doubles the gain without latching, and the hysteresis comes from about 0.3 uA of bias current that two lvt switches steer into the side that holds the present decision. The delay is now 7.9 to 10.3 ns with 3.5 to 4.9 mV of hysteresis (stability bench at tt, ss and ff, no mismatch).
