# Start-voltage copy

The first copy was a single-stage amplifier, a pfet_01v8_lvt pair into an nfet mirror, that drove the decoupled copy itself. A reset returns CAP, about 1.3 pF, to the copy, so the amplifier's transconductance alone had to return 1.8 pF from a 7 to 9 mV dip within 16 ns. With a 37.5 uA tail the copy was still 0.92 mV low 16 ns after the reset closed (pair 60/0.5 um) and 0.54 to 0.72 mV low with wider or longer pairs, a time constant of 5 to 7 ns. The short pair also left the copy 26 mV above the pin, because its drain voltages differ by 0.2 V and its output resistance was only 34 kohm. A tail of about 70 uA would have been needed, some 130 uW a channel. Block simulations of bias, copy, extracted core, buffer, comparator and drive at tt, from a scratch configuration.

The copy is now a slow loop that sets the level and a fast nfet follower that answers a reset. The follower's gate is held by a level shift and 1 pF. Without that capacitor the follower's own gate-source charge pulled the gate down with the output, and the output rang back 0.2 mV above its level 16 ns after the reset. With it, and 25 uA in the follower, the copy is 41 uV low 16 ns after the reset closes and 27 uV high 10 ns later, returning within 100 ns. The copy draws about 35 uA in all.

The stability bench held CAP through 1 GH to 0.35 V while the reset switch tied it to the copy, which sits a few mV above the pin. The hold then carried about 16 uA, and ngspice stopped at the transient's first time step (timestep too small), with CAP jumping to 0 V. The idle ac analyses now hold CAP at the copy's operating level, and the transient opens the hold through a series resistor of 0.1 ohm raised to 1 Tohm, so that CAP is left to the reset switch. Runs: stability bench at tt, `signoff sim`, on the working tree of commit cadcdc7 and its fix.

The pin-kick bench's trip kick first took a current proportional to CAP's falling slope, rectified, while CAP passed a band above 0.35 V. The rectifier turned CAP's small wiggles inside the band into charge, and the kick read 110.6 fC instead of 105 fC. The current now follows the slope unrectified, which integrates to exactly the band's width times its capacitance, and it stops when the comparator output falls, before the reset brings CAP back through the band.

With four settling conversions the train had not converged at ss. The undisturbed conversions before and after the two disturbed ones differed by 0.018 LSB against the 0.01 LSB limit on the parent design (pin-kick bench at ss, parent commit bd55c44), so the bench settles six.

The mirror bench's reset transient lasted 8 ns, enough for the reset switch alone on an ideal 100 ohm source. With the copy behind the switch, CAP came from 30 mV below to within 1 mV in 8.3 ns, so the 1 mV measure found nothing and voided the run, the ratio's row with it. The transient now runs for 30 ns. Runs: mirror bench at tt, before and after the change, on the working tree of commit 4792a67.

The model took its start level as the pin's 0.35 V. With the copy about 5 mV above the pin, the model's trip in the steering block simulation came 2.8 ns after the transistors' (steering_trip_error_ps 2799 against 55 on the parent) and the model's INL read 0.149 LSB against 0.096 (density bench at tt, tree of commit 9ab5f4b and the parent's sign-off). The model now takes the copy's level from the comparator block simulation, which gives -1696 ps and 0.130 LSB (density bench at tt, commit ae44ca0). What is left comes from the copy's own dip of about 5 mV when the reset switch opens at the hit, which CAP partly keeps, so the fitted start step grew from -1.3 to -6.2 mV. It is the same in every conversion.
