# Loop settling run: errors drift at a 25 ps step

The settling run of the corners has no tank, so its largest time step was first set to 25 ps to save CPU. Over 12 reference cycles at fast it read errors up to 4 ps away from the same deck at the 5 ps step of the transistor runs (first error 98.05 against 99.93 ps, cycle 12 at -8.51 against -4.25 ps). The behavioural div_clk edge (89 ps from 10 to 90 %) and the pump pulses on vctrl, which the phase integrator sums, were sampled too coarsely.

The step was set to 10 ps. The errors then stay within 0.75 ps of the 5 ps run over the 12 cycles (99.57 and -3.50 ps), at 87 s of CPU against 155 s. A 15 ps step stayed within 0.9 ps at 68 s.

Runs: scratch runs of the settling deck at fast (schematic), 12 cycles each, with the start state and the fit of a loop bench run at fast.
