# vco_core layout: the centre vss met the ring only through the substrate

The first full sign-off run of the drawn core failed LVS with `the device at (-14.74, 40) reaches the rest of its net only through the well or substrate`, although `signoff extract` had matched the netlist. The sources of MT and MB0, the bottom plate of CT, the NMOS pair dummies and the two ptap strips beside the centre column were joined to each other on metal, but not to the ptap ring that carries the vss label, so they met vss only through the substrate.

The two ptap strips are now taken down to the south side of the ring on 1.2 um Metal1, and `signoff run signoff/vco_core.toml --only drc,lvs,pex` passes LVS.
