# Loop: the tank drifted after its start

The first closed loop at tt read 55.7 ps at cycles 21 to 26. Its start run kicked the tank from the DC operating point and enabled the pump after 50 ns, while the free-running frequency was still rising by 2 to 3.5 MHz. The loop followed that rise as a frequency ramp and undershot to -57 ps.

Scratch runs of the oscillator side alone (bias, vco_core, coil, div2_cml, cml2cmos, clk_buf, band 7, vctrl 0.55 V) showed the cause. The operating point holds the tank's common mode at 0.60 V, but the running tank sits at 0.685 V, so every coupling capacitor of the varactor gates and the bank starts 45 to 65 mV off its settled charge and recovers through its 21 to 31 kohm bias resistor. The slowest node (ga3) settles with a time constant of about 50 ns, and the frequency rose from 3988 MHz at 5 ns to 3999.6 MHz at 300 ns with vctrl held. With vctrl on the filter, vctrl also jumps by 5 to 6 mV when the varactors start to swing and then relaxes through R1.

The loop bench now starts settled. A 200 ns run of the oscillator side settles the slow nodes, and every later run, the closed loop included, starts from the state that a run before it ended in: each slow node at its mean plus its share of the tank kick, less the move that the previous start showed over its first four cycles (vctrl about 5.8 mV). An open run from that state, pump off and no reference, must hold the tank within 0.2 MHz over the whole loop. Before the start correction it moved -0.21 MHz (scratch run of the bench, 4000.02 falling to 3999.81 MHz in 60 ns).

The figures above (open drift -0.008 MHz at tt and -0.020 MHz at fast, lock_error 23.5 and 14.3 ps) come from hand runs of the bench with a 240 ns first run. It was then cut to 200 ns to save CPU, which leaves the slowest node about 2 % further from its end value before the 48 ns runs. The clean-clone CI run at 200 ns read an open drift of -0.003 MHz at tt and fast, and lock_error 23.9 ps at tt and 13.6 ps at fast.
