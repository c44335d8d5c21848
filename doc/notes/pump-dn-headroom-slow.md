# DN sink 4 % low at vctrl 0.25 V at the slow corner

At ss, 1.14 V, 125 C, the DN current into vctrl falls from 503 uA at mid-window to 477 uA at 0.25 V, so UP and DN differ by 4.3 % there, against the 2 % target.

At 0.25 V the switch (20 to 30 mV), the cascode in triode (about 50 mV) and the sink (MN2) share 0.22 V, and at 125 C MN2 needs more than the 0.17 V it is left.

Not fixed. A wider sink (400 um) and a lower cascode bias were tried and did not help. The UP source was trimmed to 119 of 120 fingers so that the error is split over the window, which keeps it within 1.5 % at tt and 1.14 V. The pump bench at the slow corner measures what this costs in static error.

It shows in a DC sweep of the UP and DN currents into a held vctrl from 0.25 to 0.85 V at ss 1.14 V 125 C.

The replica branch of doc/notes/pump-replica-matching.md has since replaced the finger trim.
