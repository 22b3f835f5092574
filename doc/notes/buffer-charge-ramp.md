# Buffer lost DUMP during the charge ramp

The first buffer had a 6.25 uA tail, a 0.29 pF Miller capacitor, a 12.5 uA pull-up and a 40/0.5 um output sink. When the fast current left DUMP and CAP ramped at 50 mV/ns, DUMP first fell by about 120 mV and was still 370 mV below CAP at the end of an 8 ns charge at every corner. The tail could slew the Miller capacitor at only 21 mV/ns, and the large gate of the sink took most of the coupled step, so the sink kept its 60 uA for nanoseconds after the load had gone. The tail is now 12.5 uA, the Miller capacitor 0.13 pF (about 95 mV/ns), the sink 20/0.15 um and the pull-up 25 uA, which also keeps the sink near 23 uA in charge. DUMP now lags CAP by about 100 mV, nearly constant through the ramp, and settles within about 2 ns after the charge (stability bench, dump figures).
