# div2_cml carried a deliberate load asymmetry

One load of div2_cml (XRLA1) was drawn 2 % longer than the other three, so that a noiseless simulation would leave the balanced state. The offset was part of the product, it did not help at the slow corner below 0.52 V of tank swing, and it put a systematic skew into the 2 GHz clock.

All four loads are now 3.4 um long. The circuit is then exactly symmetric under the swap of outp with outn and bp with bn, so a balanced start stays balanced in ngspice whatever the clock does. Every bench that runs div2_cml now breaks the balance with an initial condition across its outputs instead: 2 mV in osc.sp, divider.sp and divider_start.sp, and 10 mV in buffer.sp, whose run is only a few nanoseconds long. A deck that starts div2_cml from its operating point without such a condition will not divide. The loop bench and the pump bench need the same condition on their div2_cml outputs (d2p and d2n in the top level).
