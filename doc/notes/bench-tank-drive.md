# Divider and buffer benches drove their blocks harder than the product

divider.sp and buffer.sp drove div2_cml and clk_buf from an ideal 0.38 V sine on each side through 150 ohm and an ideal 50 uA, while the slow tank gave 0.23 to 0.29 V a side and the bias leaf gives 45 to 59 uA. The slow divider and duty figures were therefore never shown on the real drive.

Both benches now drive their blocks from vco_core and the coil, with div2_cml, cml2cmos and clk_buf on the tank as in the top level. The tank starts at its common mode with about its peak coil current, which the operating point sets through the coil's series loss when la and lb are held 85 mV apart. A start at the voltage peak was tried first. It charged every coupling capacitor of the loads to the peak voltage, and the buffer then read a duty cycle of 35 % at slow until the clk_buf gates had recovered.

The benches take their currents as follows.

| Bench | Runs | Bias currents |
|---|---|---|
| buffer.sp | 33 in CI, 4.5 ns each | ideal sources at the bias leaf's output of each corner (58.6, 49.9 and 45.2 uA, doc/records/bias.txt) |
| divider.sp | make divider-bench | the bias leaf |
| divider_start.sp | make divider-start | the bias leaf |
| osc.sp | 3 in CI | ideal sources at the bias leaf's output of each corner |

The bias leaf doubled the run time of a short tank run (9.5 s against 5.3 s of analysis for 6.6 ns at tt, hand runs of the osc deck), so the two CI benches hold the leaf's corner currents in ideal sources and tell the corners apart by the supply. A run at another supply than 1.14, 1.20 or 1.26 V takes the nearest corner's current.

The buffer bench uses band 6 at vctrl 0.55 V, which lies within 4 % of 4.0 GHz at every corner (bands 4, 6 and 9 are nearest at slow, tt and fast), measures ten cycles after 1.5 ns, and ends at 4.5 ns. One nominal run at slow takes 12.5 s of CPU (signoff sim signoff/lapvane.toml buffer --corner slow --samples 0), against about 17 s for the old deck.
