# Gate contacts of the array dummies

The dummy units of both mirror arrays tie their gates to the supply through a poly contact below the diffusion, on the supply track. With the contact 0.23 um from the diffusion, the kit's KLayout deck passed (its licon.14 asks for 0.19 um), but Magic's full rules reported 120 contacts closer than 0.235 um to p-diffusion (licon.9 with psdm.5a). The contact, its supply track and the poly below it now sit 0.015 um lower, and the row pitch grew by 0.05 um, to 3.1 um in the PMOS array and 2.7 um in the NMOS array, so the npc of a dummy's contact keeps its 0.27 um from the npc of the active contacts in the row below. Both decks then reported no violation (`signoff run` of the core's configuration with `--only drc,lvs`).
