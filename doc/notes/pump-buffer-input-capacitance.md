# Buffer input capacitance of 0.34 pF on vctrl

With 2 um input pairs (10 um NMOS, 20 um PMOS) cp_opamp loaded vctrl with 0.34 pF at 125 MHz, which together with the pump left no room for the varactors inside the 1.6 pF of C2.

The gate area of the long-channel pairs, only partly bootstrapped at the reference frequency.

The pairs were shortened to L = 1 um at the same W/L (5 um NMOS, 10 um PMOS). VTN stays near 0.3 V, the follow error stays within 3.3 mV at every corner, and the input presents 88 fF.

It shows in an AC analysis at 125 MHz of the current into vctrl, tt 1.2 V, at 0.25, 0.55 and 0.85 V.
