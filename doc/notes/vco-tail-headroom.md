# vco_core tail current short at the first sizing

The first draft (NMOS pair 24 um, PMOS pair 48 um, tail 4 um x 40 at L 0.5 um) drew 1.69 mA in oscillation instead of 2.0 mA. The tank common mode was set by the narrow PMOS pair at 0.64 V, and the NMOS pair needed 0.58 V of Vgs, which left 0.05 V on the tail at the operating point and 0.13 V on average, so the tail sat in triode.

The NMOS pair was widened to 40 um for a lower Vgs, the PMOS pair to 64 um to lift the common mode to about 0.67 V, and the tail doubled to 80 units on a two-unit diode, so its overdrive fell. The tail now averages 0.17 V and the core draws 2.03 mA at tt in band 7 at 4.0 GHz (hand run of the core with the coil and the real div2_cml, cml2cmos and clk_buf loads).
