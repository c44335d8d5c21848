# div2_cml needed nearly the whole slow tank swing

At slow the old div2_cml stayed balanced until the tank passed about 0.52 V differential peak, while the loop's tank gave 0.46 V. Each latch stacked its load, data pair, clock switch and a 500 uA tail mirror. The clock gates were biased at about 0.9 V, which left the clock switches in triode with 0.2 V across them and the tail mirror at the edge of saturation, and the 40 fF coupling passed only about 72 % of the tank swing to the gates.

The tail mirrors were removed. Each clock switch now goes to ground and is the current source of its half of the latch. Its gate is biased through 10 kohm from a diode replica (XMR, 2 um) that carries the bias leaf's 50 uA, so each 8 um switch carries four times that current at balance, and the tank swing adds to it. The gates sit at 0.64 V at slow, 0.61 V at tt and 0.58 V at fast. The coupling capacitors went from 40 fF to 150 fF, so about 85 % of the tank swing reaches the gates.

A hand run of div2_cml with cml2cmos as its load, driven by a 4 GHz sine through 150 ohm on each side at a 0.65 V common mode, divides by 2 with 0.16 V per side (0.32 V differential peak) at tt, slow and fast from 3.3 to 4.7 GHz, and with 0.5 V per side as well (scratch deck). The supply current is 1.04 mA at 0.16 V per side and rises to 1.5 to 2.0 mA at 0.5 V per side, because the switches draw more at the peaks of a larger swing. The single-ended output swing is 0.39 to 0.42 V at the smallest drive and grows to about 0.8 V at full tank swing, which cml2cmos takes through its coupling capacitors. The division from balance at half the smallest slow swing, driven by vco_core and the coil, is checked by `make divider-start` (doc/records/divider-start.txt).
