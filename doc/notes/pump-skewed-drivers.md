# Charge slope of 0.1 fC/ps with skewed switch drivers

A first set of local drivers was skewed for make-before-break steering (fast turn-on, slow turn-off). At vctrl 0.25 V the charge per cycle then changed by only 0.1 fC per ps of offset instead of 0.5 fC/ps (Icp).

The slow turn-off edges took about 350 ps, so at low vctrl both switches of a pair conducted for most of the pulse and a vctrl-dependent share of the current went to the idle arm.

The four drivers were made identical and balanced (3 um NMOS, 6 um PMOS). The slope is 0.47, 0.51 and 0.54 fC/ps at 0.25, 0.55 and 0.85 V.

It shows in an ideal-pulse transient of cp and cp_opamp with UP 50 ps longer than DN, tt, at the three control voltages.
