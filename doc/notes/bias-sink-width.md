# Bias sinks drawn as one wide device

The first IBUF and ICMP sinks were single nfet_01v8 devices of W = 24 um, L = 16 um, sixteen times the W of the 1.5 um reference unit. At tt the mirror bench read 7.62 uA instead of 6.25 uA, 22 % high, and the VCP and VCN feeds were off by a similar amount. The cause is the narrow-width shift of threshold in the kit's nfet_01v8 model, which is large at W near 1 um, so a wide device does not scale with W/L against a narrow unit. Every bias sink and PMOS feed is now built from the unit itself (W = 1.2 um, L = 20 um) with m, and the mirror bench reads 6.20 uA at tt, 6.06 uA at ss and 6.25 uA at ff.
