# vco_core Kvco dip in the low bands

With two varactor groups (gates at 1.15 V and 0.62 V), Kvco in band 15 fell to 81 MHz/V at vctrl 0.55 V while the window ends gave 160 to 185 MHz/V. Band 15 has all bank switches on, so the tank Q and the swing are lowest there (about 1.0 V differential peak to peak against 1.4 V in band 8 with 8 um switches). The smaller swing no longer smeared the two C-V steps into one, which left a valley between them.

A third group with its gates at 0.88 V was placed between the other two, the outer groups were moved to vdd and 0.56 V, and the switches were doubled to 16 um per unit to raise the bank Q. Band 15 then gave 124 to 148 MHz/V over the window (hand run of the core with the real loads at tt), and the osc bench gives 146 to 173 MHz/V in band 7.
