# pfd: phase_ok missed a leading fb

A miss flip-flop, set by the late edge of either pulse-width detector and cleared by a pulse derived from ref, kept phase_ok high with fb leading by 450 ps and by 700 ps. The clear pulse also fought the precharge of the miss flip-flop, which left its output at about 0.8 V.

The cause was timing. With fb leading, DN ends only about 330 ps after the ref edge, so the late edge of the DN detector fell inside the window in which the flag was sampled and cleared.

The late signal is now sampled by a flip-flop clocked by the rising edge of reset, when both edges have arrived and the long pulse is still high, and a second flip-flop retimes it to ref. Both are true single-phase flip-flops with a weak keeper on the output node. A lead sweep at tt (scratch copy of benches/pfd.sp) flags UP pulses from a 350 ps lead and DN pulses from a 370 ps lag, and the bench reads phase_ok low for 700 ps of either sign at tt, slow and fast.
