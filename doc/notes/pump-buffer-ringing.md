# Buffer ringing after the output stage was added

The first two-stage cp_opamp overshot a 20 mV step on vctrl by 8 mV (40 %) and was still 13 mV off 8 ns after the step.

The folding nodes carried the 1 um PMOS and NMOS cascodes (40 um and 20 um wide) at 10 to 20 uA, which put their pole near 100 MHz, below the unity-gain frequency set by a 0.6 pF Miller capacitor.

The cascodes were made short (L = 0.3 um, 10 um and 5 um wide), the Miller capacitor raised to 1.35 pF (30 um square) and its zero resistor to about 2 kohm (rppd 1 um by 8 um). The step now settles without overshoot at tt, slow and fast.

It shows in a follower step of 20 mV into 0.65 pF at tt 1.14 V, ss 1.14 V 125 C and ff 1.26 V -40 C.
