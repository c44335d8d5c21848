# Loop balance point against the pump bench, short runs

The typical loop run settles toward about −9.3 ps (fit of one exponential to cycles 25 to 40), while the pump bench found −1.8 ps at 0.55 V with the earlier pump (doc/notes/loop-balance-point.md). The whole loop was not run again. The candidates were checked with short runs of the pump bench deck and with arithmetic.

The table below gives charge runs of the pump bench at tt and vctrl 0.55 V with the replica pump and the wider pfd (4.9 ps step limit, no mismatch). The loop's div_clk rises from 0.45 to 0.6 V in 13.4 ps, which a linear ramp of 107 ps from 0 to 100 % matches.

| fb drive | Static error (ps) |
|---|---|
| 75 ps ramp, 4 ns high (the bench) | −1.14 |
| 107 ps ramp, 4 ns high | −2.63 |
| 107 ps ramp, 0.5 ns high (the modout pulse) | −2.59 |

The slower edge of div_clk therefore accounts for about 1.5 ps, and the width of the modout pulse for nothing. Earlier scratch runs found no DC current into vctrl from vco_core (−0.05 uA at 0.5533 V, 0.4 fC or 0.8 ps a cycle) and about 1 ps of net charge on the real filter at the bench's zero.

The largest remaining term is the tank drift that the loop follows. The loop's vctrl fell by 0.04 to 0.05 mV a cycle over cycles 27 to 40, which on C1 and C2 (32.6 pF) is 1.3 to 1.6 fC a cycle, or 2.6 to 3.3 ps of error at Icp = 500 uA. Had the whole +3.7 MHz/us of drift seen in that run been followed at 165 MHz/V, it would have needed 5.8 fC a cycle, or 11.7 ps. The fit itself moved by 4.4 ps between the windows 25 to 40 and 28 to 40 in the earlier run. Together these cover the 7.5 ps gap, so no fault of the detector or the pump was found, and the loop's end value cannot be compared within 3 ps until the loop runs long enough with a settled tank to reach its balance.

Runs: scratch charge runs through `pump.Bench.charge_curve` (benches/pump.py) with FB_EDGE and the fb pulse width changed, at tt, on the netlists of `signoff sim signoff/lapvane.toml pump --corner tt,slow,fast -j 2`.
