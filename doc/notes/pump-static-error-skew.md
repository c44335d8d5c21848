# Static error of -11 to -12 ps at tt, above the 10 ps design target

The pump bench at tt gives -5.0, -11.0 and -12.0 ps of static error at vctrl 0.25, 0.55 and 0.85 V. A negative value means that fb must lead the reference for zero net charge, so at zero offset the pump delivers too much UP charge.

Most of it comes from the detector. Its UP output rises 152 ps after ref and its DN output 159 ps after fb, so the UP switch turns on 7 to 8 ps before the DN switch, while both turn off within 1 ps of each other. The pump alone, driven by four identical ideal pulses, leaves -0.5 to -1.2 fC per cycle, which is +1 to +2 ps.

Not fixed in the pump, because trimming its drivers against the detector would tie the two blocks to one corner. The skew has been reported for the detector.

It shows in the signoff pump bench at tt (schematic), with the switch gate timing read from the charge run at vctrl 0.55 V.
