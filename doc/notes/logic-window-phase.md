# Logic bench: the search fault escaped

The first logic bench drew a random start for the reference edges in each case, and checked the final code against "the nearer bracketing code, or either one when their misses differ by less than two counts". With the search fault planted (the search ends on the last accepted code), a copy of the project read failures = 0 (`python3 benches/logic.py` in the patched copy).

Two things hid it. bias_en rises on a reference edge and the tank starts a fixed time later, so the phase of each count window against div_clk did not depend on where the reference started, and the random start did nothing. The fault only shows when the code just above the target counts 255 instead of 256, which the fixed phase never gave. The two-count rule also allowed either code where the count does decide.

Each case now starts the tank up to one reference period earlier than the nominal 1 µs, drawn from a seeded generator, so the count phase differs from case to case. The allowed codes are found by running the search over every count that the window phase permits (floor or ceiling of 256 f / f_target for each trial). The clean design still passes every case, and the fault now misses five sweep points near band 8 and the 4.08 GHz case.
