# Loop: a shorter start and the detector's release

The closed and check runs of the loop bench started their reference 30 ns after the start, behind a whole-loop pre-roll that the start run repeated. With the start at 16 ns, the slow check run lost lock in its second cycle (vctrl rose from 0.41 to 0.64 V in 1.5 ns, and the error fell to −148 ps), in `signoff sim signoff/lapvane.toml loop --corner tt,slow,fast -j 3` (schematic).

The cause was the reference pulse that should leave the detector idle before the pump is enabled. It was placed 1 ns after the divided edge before the start, on the assumption that the detector then held DN. The divider gives its first edge about 12 to 13 ns after the start at every corner, so with the start at 16 ns only one divided edge followed the first reference pulse. That edge had already cleared the pulse's UP, so the added pulse set UP again, and the pump, once enabled, pumped up for 1.6 ns.

The start run now saves UP and DN, reads them 2 ns before the divided edge that the run will start on, and places the added pulse only where DN is high. An idle detector gets no pulse, and UP high fails the bench. The settling run keeps its pulse, because its fitted divider starts with a known edge. The same command then passed the slow check run (start error −0.37 ps, 19.46 ps shift pulled back by 12.26 ps), with the lock figures of the 30 ns start (lock_error_ps 8.95 from the settling run).

The trim of vctrl also tried up to five corrected 48 ns runs, measured the slope from the long first run on, and failed at fast on the fifth run in one run of the bench. The first run reads a tank that the corrected starts do not reproduce, and the corrected runs repeat their frequency to only about 0.3 MHz, so the slope is now measured between trims 2 mV or more apart, held between half and twice the planned 165 MHz/V, and the trim has eight tries.
