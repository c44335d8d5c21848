# Loop filter C2 and the phase margin at fast

After the cp_opamp input pairs grew (0.28 to 0.37 pF more on vctrl) the model
bench gave a phase margin of 55.24 deg at fast (limit 55), at the worst lock
point that the search can choose for 4.08 GHz (band 8 near 0.70 V, where Kvco
is about 225 MHz/V). The drawn C2 of 1.27 pF plus 0.6 to 0.9 pF from the
varactors, the pump and the opamp put the filter's pole near 11 MHz, too close
to a 4.3 MHz crossover.

C2 was cut to 0.94 pF (25 x 25 um cap_cmim), which brings the total on vctrl
back near the planned 1.6 pF. Model bench, schematic blocks, same day:

| Corner | Bandwidth (MHz), before | after | Phase margin (deg), before | after |
|---|---|---|---|---|
| tt   | 2.99 to 3.47 | 3.05 to 3.54 | 56.74 | 59.13 |
| slow | 2.70 to 3.06 | 2.76 to 3.13 | 56.58 | 59.14 |
| fast | 3.10 to 4.25 | 3.15 to 4.34 | 55.24 | 57.60 |

The largest bandwidth moves 0.09 MHz closer to its 4.5 MHz limit.
