# osc bench read a frequency from a dying ring

The osc bench counted tank crossings from 2.8 ns after a current kick and never looked at the swing. A passive tank (the coil and 2.5 pF a side, no core) kicked the same way still gave 4.069 GHz with 94 uV left at 5.8 ns, so a band that failed to start would still have set fmin, fmax and the overlap.

Each run now measures the differential peak-to-peak swing over 5.6 to 6.6 ns and over 4.6 to 5.6 ns. The bench fails when the later swing is below 0.4 V or below 95 % of the earlier one, and prints no figures. It also fails when div2_cml and cml2cmos do not run at half the tank frequency over three clk0 periods after 4 ns, and prints the smallest differential peak swing over the 32 window runs as swing_min_v. div2_cml starts 2 mV off balance, because the divider is symmetric.

A hand run of the osc deck at slow in band 0 with the tail source at 1 nA (scratch deck, schematic) still reads 4.282 GHz from the crossings, with 74 uV of swing over the last nanosecond against 199 uV before it, which the check rejects.

The measure was first written with `pp v(la,lb)`, which fails in a control-mode meas and left zero, so every band was reported dead. The differential is now a vector made after each run.

The four div23_tspc cells are not in the osc bench. With them in the deck, the operating point of each run fell back to source stepping (about 18 s, because clk0 sits near mid-rail at DC) and the transient took twice as long, so 39 runs would have cost about 10 minutes a corner. The division by 32 from balance is shown by `make divider-start` and `make divider-bench` instead.
