# The comparator characterisation could not see a wide hysteresis

The model bench first took the comparator's thresholds from a triangle of +-8 mV around VSTART at 0.01 mV/ns. With the comparator's tail drawn 0.5 um wide instead of 4 um, its hysteresis grows to about 11 mV, the triangle crossed no threshold on one side, and the bench stopped without a figure at every corner. A bench that stops cannot show how far the circuit is off, so the triangle now spans +-30 mV at 0.02 mV/ns. At tt the nominal comparator then reads a hysteresis of 4.09 mV against 3.74 mV with the slower triangle, because the output lags the faster input, and the model still agrees with the transistors to the code (`signoff sim signoff/mustra.toml model --corner tt`, 2026-12-20).
