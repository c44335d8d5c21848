# Tank ISF: kicks of one sign drifted, and the white level was read off the carrier

The tank source of the noise bench (`benches/noise_tank.py`) reads the impulse sensitivity function from small charge kicks in one transient of the settled core, and weights the core's device noise from `.noise` at points of the cycle by it.

**Fault 1, kicks of one sign.** With every kick of the same sign, the phase read before each kick wandered from the reference run by more than the kicks' own steps, and the linearity check (a kick of twice the charge against the first) read about 10 % off. Each kick leaves a slow move of the core's bias nodes behind it, which moves the frequency for some 20 ns, so 25 kicks of one sign built up a drift that the read of each step took in.

**Fix.** The charge alternates in sign from kick to kick, so the slow moves cancel in pairs, and each step is read from the zero crossings just before the next kick. A kick of −2 times the charge now reads 1.036 of the first (tt, schematic, `signoff sim signoff/lapvane.toml noise --corner tt`). The part of the slow move that lands after the read stays out of the ISF, which `doc/noise.md`, section 5, lists.

**Fault 2, the white level read at 50 MHz.** The first budget took the white level of the ISF-weighted current at 50 MHz offset. It came out 15 to 30 times the level at the carrier, point by point. At offset frequencies the coil's 3 Ω shorts la to lb and the coupling capacitors of the varactors and bank are open, so the coil and the bias resistors reach the held nodes as they never do around the carrier.

**Fix.** The level is read at the carrier (4 GHz), where flicker has died and the tank's own impedance sets the noise. The bench still prints the 50 MHz level beside it, marked as not used.
