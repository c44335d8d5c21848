# clk_buf output swing short at the first cut

The first sizing (pre-driver 0.8 mA into 400 ohm, driver pair 24 um) gave only 305 mV on each output at tt, 4.0 GHz, against the 300 to 400 mV window. The pre-driver output is nearly sinusoidal at 4 GHz and peaked at 0.32 V differential, which did not steer the whole 2.4 mA tail of the driver pair.

The pre-driver tail was raised to 1.0 mA (0.4 V swing) and the driver pair widened to 32 um, so the driver switches fully near each peak. A hand run of the draft in the scratch bench then gave 360 mV at tt, 366 mV at slow and 348 mV at fast, for 4.0 mW at tt.
