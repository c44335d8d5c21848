# bias: vmid settling into the filter load

The first vmid buffer, with a 2 uA OTA tail and 0.34 pF Miller capacitors, needed 118 ns (kick up) and 113 ns (kick down) to bring the 31 pF load back within 15 mV after a 0.3 V kick. The OTA slewed the output gates through the Miller capacitors too slowly, so the output stage stayed weak for most of the transient. The tail was raised to 4 uA (2 uA a side) and the Miller capacitors cut to 0.15 pF each, which keeps 53 degrees of phase margin with the load and 54 degrees without it. benches/bias.sp by hand at tt now gives vmid_settle_up_ns = 86 and vmid_settle_down_ns = 84.
