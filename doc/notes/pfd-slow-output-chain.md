# pfd: slow output chain and UP-DN gain error

The first cut gave a clock-to-UP delay of 225 ps, UP and DN pulses of about 260 ps with ref and fb aligned, and an UP-DN width difference of 110 ps for a 100 ps lead (117 ps for a 100 ps lag).

The cause was the inverter after the flip-flop (1 um / 0.5 um), which drove both output branches, the reset gate and the pulse-width detector. The reset gate also loaded it unequally, because the input that arrives second sees the Miller charge of the switching gate.

The reset gate was given its own buffer (up_rst, dn_rst), the inverter was widened to 4 um / 2 um, and the four-stage reset delay line was removed, because the flip-flops and gate already give about 150 ps. The hand run of benches/pfd.sp at tt (scratch copy with build/netlist/pfd.spice) now gives reset pulses of 167 and 170 ps and an UP-DN difference of 97.8 ps for a 100 ps lead.
