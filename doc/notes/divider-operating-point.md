# Operating point of the divider chain failed at the fast corner

The transient of benches/divider.sp stopped at the fast corner (ff, 1.26 V, -40 C) with "Transient op failed, timestep too small". Gmin and source stepping both failed.

The TSPC cells leave nodes floating at DC (the output stage while clk is low, the precharged node while clk is high), and at -40 C their leakage is too small to set them. The operating point of cml2cmos also puts clk0 near mid-rail, where every clocked device is half on.

The deck adds `rshunt=1e12` to its options, a 1 Tohm resistor from every node to ground, which draws at most about a picoampere from any node. The operating point then converges at tt, slow and fast, and the 4.0 GHz run divides by 32 at all three. A start with uic was tried first and dropped, because its first div_clk periods depend on the initial values and the slow corner took 6 ns to start toggling.
