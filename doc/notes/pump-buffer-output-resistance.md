# Idle arm held 13 mV below vctrl by a single-stage buffer

With the first cp_opamp, a single folded-cascode stage, the idle arm sat 13 mV below vctrl at 0.55 V, and the pump delivered -3.9 fC per locked cycle instead of about -1 fC.

In the quiescent state the idle arm carries the difference of the UP and DN currents (4 uA at tt, up to 25 uA under mismatch). A single-stage follower has a closed-loop output resistance of 1/gm, here about 3 kohm.

A common-source output stage (MN7 with an 80 uA PMOS load MP7) was added after the folded cascode, with Miller compensation (XCC, XRZ). The idle arm now follows within 2.5 mV at tt and -0.6 fC is left per cycle.

It shows in a transient of cp and cp_opamp with ideal 150 ps UP and DN pulses at vctrl 0.55 V, tt 1.2 V, before and after the change.
