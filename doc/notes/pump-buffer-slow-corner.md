# Buffer follow error of 15 mV at the slow corner

The single-stage cp_opamp followed within 6 mV at tt but missed by 14 to 17 mV at ss, 1.14 V, 125 C, at both ends of the window (0.25 and 0.85 V).

At 125 C the output stack of the folded cascode (mirror device and cascode, or source and cascode) needs about 0.3 V, which the output does not have at 0.25 V or at 0.29 V below the supply. Both devices left saturation and the loop gain collapsed.

The output of the folded cascode no longer swings with vctrl: it now drives the gate of a common-source stage (see pump-buffer-output-resistance), so its cascodes stay saturated. The worst follow error is 2.4 mV at tt, 0.8 mV at slow and 3.1 mV at fast.

It shows in benches/opamp.sp, run by hand at tt, slow and fast.
