# Pump bench stopped by "timestep too small" at a clock breakpoint

The charge run stopped at the start of a reference edge (29.875 ns at tt and vctrl 0.25 V, 33.875 ns at fast), with ngspice reporting a time step of 6e-24 s. Tighter gmin and abstol did not help.

The step limit of 5 ps divides the 125 ps and 8 ns spacing of the clock breakpoints, so a run of equal steps can end a rounding error short of a breakpoint, where ngspice gives up.

The step limit is now 4.9 ps, and a run that still stalls is repeated once with 4.7 ps. A 1 ohm resistor in series with the holding source, tried first, only moved the stall.

It shows in benches/pump.py at tt and at fast, charge run at vctrl 0.25 V.
