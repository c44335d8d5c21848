# Wide single-finger devices far off their nominal current

A 120 um single-finger PMOS diode at 50 uA needed 0.72 V of Vsg, where twelve fingers of 10 um needed 0.48 V. A 40 um single-finger NMOS also differed from four fingers of 10 um (0.28 V against 0.31 V of Vgs).

The kit's model is not meant for single fingers of such width.

Every device in cp and cp_opamp keeps its fingers at 10 um or less (ng set from the total width).

It shows in the operating point of diode-connected devices at 50 uA, tt, single finger against ng fingers.
