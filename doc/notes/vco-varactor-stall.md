# Transient stalls on the first step with the MOS varactor

A transient of the core stopped at its first step (time 5e-14 s, "timestep too small") at vctrl 0.25 V in every band, while 0.24 V and 0.26 V ran. The same stall was reproduced with a single sg13_lv_nmos varactor (rfmode=1, w 9 um, l 0.5 um) held by DC sources at vctrl 0.25 V and a gate at 1.1475 V, and it went away with rfmode=0. The rf model uses the kit's NQS variant, which fails at isolated bias points when the run starts from a steady operating point. Changing the integration method, gmin or the tolerances did not help, and the stall moves with the first step size.

The osc bench checks that every transient reaches its stop time and repeats a stalled run once with a 4.9 ps step limit. A run that still falls short fails the bench. No stall occurred in the final design at tt (signoff sim signoff/lapvane.toml osc --corner tt). Note that signoff may treat the stall message of a repeated run as an ngspice error at another corner.
