# N-tap stripes in the PMOS mirror array

The first drawing of the core had its only n-taps in the ring around the PMOS region. Magic's full rules then reported 95 points of p-diffusion more than 15 um from an n-tap (LU.3), in the middle rows of the 24-row array, whose nearest ring edge is about 20 um away because the cascodes and steering switches sit between the array and the ring's lower edge. The kit's KLayout deck does not check this rule. Three horizontal n-tap stripes now cross the array, after array rows 3, 11 and 19, each joined to both sides of the ring on tap, li and met1. Each stripe adds 0.5 um to the row pitch. The rows on either side keep their pitch and their tracks. Both decks then reported no violation (`signoff run` of the core's configuration with `--only drc,lvs`, GDS from `layout/mustra_core.py`).
