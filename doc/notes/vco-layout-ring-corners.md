# vco_core layout: guard ring corners

The ptap1 strips of the substrate ring first abutted at the four corners. Their contacts came closer than Cnt.b (0.18 um) and their Metal1 left notches under M1.b, 12 and 4 errors in the kit's DRC deck. With the side strips 0.3 um short of the corners, the pSD of the two strips (0.03 um beyond each Activ) was 0.24 um apart, under the 0.31 um of pSD.b.

The side strips now stop 0.3 um short, and each corner is bridged by Metal1 and pSD, so the ring is one net on metal. `signoff run signoff/vco_core.toml --only drc,lvs,pex` passes DRC.
