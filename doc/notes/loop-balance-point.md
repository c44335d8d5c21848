# Loop error near -40 ps against -8 ps on the pump bench

In the typical loop run the error moves from -48.5 to -34.5 ps over cycles 27 to 40 while vctrl, sampled 1 ns ahead of each reference edge, falls by only 0.04 to 0.05 mV a cycle. It was read as a balance point of the detector and pump near -40 ps.

Two causes were found in the same run, with UP, DN and idle saved.

- The detector saw div_clk late. div_clk rises in 105.5 ps (0.45 to 0.6 V in 13.4 ps) and ref_clk in 50.3 ps (6.2 ps), and the DN pulse is 12.7 to 13.3 ps shorter than the phase error implies. With fb driven through the divider cell and its loads, the pump bench reproduces this with the old pfd (-15.8 ps at 0.55 V, against -8.2 ps with the ideal fb ramp). The buffered pfd gives -5.5 ps.
- It is not a balance point. DN is 21 to 32 ps wider than UP in those cycles, about 13 fC a cycle, so C1 still discharges by about 0.45 mV a cycle. The proportional drop across R1 shrinks by about as much as the error decays, so vctrl stands nearly still. A fit of cycles 25 to 40 (or 28 to 40) to one exponential gives a time constant of 212 ns (178 ns), near R1·C1, and an end value of -12.3 ps (-16.7 ps).

No DC current into vctrl was found. vco_core alone with vctrl held at 0.5533 V in band 7 draws -0.05 uA over 320 ns. On the real filter at the bench's zero-charge offset, C1 moves by 0.018 mV a cycle without vco_core (about 1 ps) and by -0.005 to +0.019 mV a cycle with it. The tank in the loop still drifts by about +3.7 MHz/us over cycles 27 to 40, which the loop follows with a few picoseconds of extra DN.

Runs: the typical loop bench run with UP, DN and idle saved, the pump bench at tt with each pfd, and scratch runs of vco_core and of the pump bench deck on the filter at tt.
