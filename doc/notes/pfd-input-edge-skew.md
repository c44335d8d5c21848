# pfd: DN late on a slow fb edge

The flip-flops were clocked straight from the ref and fb pins. In benches/pfd.sp at tt, with ref and fb crossing VDD/2 together, a 105 ps fb edge (10 to 90 %, div_clk's edge in the loop) against a 32 ps ref edge made UP rise 20.4 ps before DN (`skew_slow_fb_ps`), against 1.9 ps with equal edges. With ideal ramps the lag was about 0.28 ps per ps of edge time.

The cause is the clock input of the true single-phase flip-flop. Its evaluate transistor turns on slowly under a slow gate ramp, so a slow edge is seen late. A plain pair of inverters in front (1.2/0.5 um, then 2/1 um) kept the same 16 ps in a ramp sweep, because a loaded first stage lags a slow edge in the same way.

Each pin now has four identical inverters. The first (0.4 um PMOS, 4 um NMOS in two fingers) trips near the NMOS threshold and drives only a minimum inverter, so it switches while a slow edge is still low. The last (2/1 um) gives both flip-flops and the phase check a 42 ps edge. `skew_slow_fb_ps` is now -5.7 ps at tt, -8.0 ps at slow and -2.3 ps at fast. The reset pulse (167 and 170 ps at tt, 121 and 124 ps at fast) and the transfer near zero are unchanged, and the input capacitance rises from 5.2 to 8.5 fF.

Runs: `python3 benches/handrun.py benches/pfd.sp tt slow fast` (record in doc/records/pfd.txt), and scratch ramp sweeps at tt.
