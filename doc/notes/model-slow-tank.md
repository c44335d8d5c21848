# Model bench: the slow tank does not sustain

At slow the model bench stops at its first oscillator run (band 8, vctrl 0.55 V, tail and load currents from the bias leaf) with the message that the swing falls from 0.716 to 0.658 V over the last 0.5 ns. No bandwidth, phase margin or lock figure is printed at slow.

Scratch runs of the same circuit at slow (schematic, 12 ns) show the tank dying in every start that was tried. Started at a full swing with the running common mode of typical, the differential swing falls from 1.09 V to 0.26 V peak to peak in 12 ns. Kicked from the operating point it falls from 0.38 to 0.20 V, and with ideal 50 µA sources in place of the bias leaf (as the osc bench has them) from 0.38 to 0.15 V. The bias leaf delivers 59.6 µA to the core at slow, so the current is not short. The decay matches finding L2 of the design review: at 1.14 V and 125 °C the tail of vco_core sits in triode and the core's negative resistance does not cover the tank loss in this band.

The fix belongs to the oscillator (resized pairs and tail for headroom, then the bank retuned). The bench is left as it is, because a dead band must fail it. Once the core sustains at slow, `signoff sim signoff/lapvane.toml model --corner slow` gives the slow figures.

A scratch copy of the project with the core resized for headroom (both pairs and the tail mirror doubled, the fixed capacitor trimmed) and div2_cml redrawn for slow sustains at slow. The same command on that copy gave, from the schematics, 2.713 to 3.099 MHz, 57.64° and a lock time of 11.781 µs at slow, 3.023 to 3.494 MHz, 57.81° and 11.274 µs at typical, and 3.121 to 4.294 MHz, 56.42° and 11.849 µs at fast, with no failed assertion. At fast its band 8 reaches 4.08 GHz at 0.699 V with a Kvco of 225 MHz/V, above the 215 MHz/V of the loop budget, which gives the largest bandwidth and the least margin of the three corners.
