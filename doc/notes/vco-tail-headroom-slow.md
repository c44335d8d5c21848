# vco_core tail in triode at the slow corner

At slow (ss, 1.14 V, 125 C) the first core left its tail in triode. In band 2 at vctrl 0.61 V the tail node averaged 0.092 V and the core drew 1.59 mA of the 2.34 mA that its mirror sets from the bias leaf's 58.6 uA, so the tank gave only 0.60 V differential peak. The PMOS pair took 0.54 V and the NMOS pair 0.51 V of the 1.14 V supply, which left too little for a tail of 80 units at L 0.5 um.

Both cross-coupled pairs were doubled (NMOS 80 um, PMOS 128 um), so their Vgs at the same current fell, and the tail mirror was doubled on both sides (diode 4 units, tail 160 units), so it keeps the 40:1 ratio at half the overdrive. The added gate and junction capacitance lowered every band by about 5 %, so the fixed capacitor CX went from 23 um to 21 um a side (0.8 to 0.66 pF).

With the same loads and the bias leaf, the slow core now holds its tail at 0.17 to 0.18 V and draws 2.42 to 2.45 mA (including the varactor bias divider and band inverters), and the swing rose to 0.82 V differential peak in band 2 and 0.65 V in band 15 at vctrl 0.25 V. These figures come from 20 ns hand runs of the schematic core with the coil, the bias leaf, div2_cml, cml2cmos and clk_buf (scratch deck, 2.8 to 20 ns after a 5 mA kick). The osc bench results at the three corners are listed in the review table.
