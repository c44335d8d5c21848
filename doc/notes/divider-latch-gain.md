# div2_cml did not divide with narrow latch devices

The first sizing of div2_cml (data and latch pairs w=2u, clock switches w=3u, clock gates biased at 0.73 V) did not toggle at 4 GHz. Its outputs followed the clock with about 50 mV of ripple.

The track gain of a latch was 0.95 (a DC sweep of latch A held in track). The clock gate bias left the tail mirror in triode at 0.06 V, so each latch ran near 280 uA instead of 400 uA, and the data pair sat at 0.38 V with the body effect raising its threshold. gm*R stayed below 1, and the loop could not regenerate.

The data and latch pairs were widened to 8u, the clock switches to 4u, and the clock bias diode was made w=0.5u l=1u (0.91 V at tt). The tail mirror went to w=8u l=0.5u. The hand run of div2_cml alone with a 0.38 V tank sine through 100 ohm then divides by 2 at 3.6, 4.0 and 4.4 GHz at tt, slow and fast.
