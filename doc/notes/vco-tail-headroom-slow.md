# vco_core tail in triode at the slow corner

At slow (ss, 1.14 V, 125 C) the first core left its tail in triode. In band 2 at vctrl 0.61 V the tail node averaged 0.092 V and the core drew 1.59 mA of the 2.34 mA that its mirror sets from the bias leaf's 58.6 uA, so the tank gave only 0.60 V differential peak. The PMOS pair took 0.54 V and the NMOS pair 0.51 V of the 1.14 V supply, which left too little for a tail of 80 units at L 0.5 um.

Both cross-coupled pairs were doubled (NMOS 80 um, PMOS 128 um), so their Vgs at the same current fell, and the tail mirror was doubled on both sides (diode 4 units, tail 160 units), so it keeps the 40:1 ratio at half the overdrive. The added gate and junction capacitance lowered every band by about 5 % and the larger swing flattened the varactor curves, so Kvco at slow fell to 118 MHz/V between 0.75 and 0.85 V. The high varactor group was widened from 7 to 9 um with its coupling capacitors (22 to 25 um), and the fixed capacitor CX went from 23 um to 20.8 um a side (0.8 to 0.65 pF).

A 40 ns hand run of the final core at slow in band 4 at vctrl 0.50 V (4.004 GHz), with the coil, the bias leaf, div2_cml, cml2cmos and clk_buf (scratch deck, schematic), gives a tail of 0.183 V, 2.38 mA from the core's supply (including the varactor bias divider) and 0.82 V differential peak. The osc bench gives the following (signoff sim signoff/lapvane.toml osc --corner X, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| fmin_ghz | 3.641 | 3.535 | 3.748 |
| fmax_ghz | 4.362 | 4.266 | 4.448 |
| overlap_steps | 1.33 | 1.08 | 1.55 |
| Band nearest 4.0 GHz at 0.55 V | 6 (4.018 GHz) | 4 (4.009 GHz) | 9 (3.994 GHz) |
| Kvco over the window in that band (MHz/V) | 154 to 197 | 144 to 192 | 142 to 188 |
| swing_min_v, band 15 at 0.25 V | 0.746 | 0.685 | 0.789 |
