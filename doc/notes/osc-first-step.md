# Osc bench: the first time step at the slow_passives crossing

On the extracted core, `make crossings-osc.sp` failed at slow_passives (ss transistors, bcs passives): band 0 at 0.25 V stopped at ngspice's first step ("Timestep too small; time = 5e-14") in the 5 ps run and again in its 4.9 ps repeat, so the bench printed no figures. ngspice takes its first step from the print step of the tran line. With a 1 ps print step and the largest step kept at 5 ps every band ran.

Every osc run (and so every core bench run) now prints at 1 ps. `benches/handrun.py benches/osc.sp` on the extracted core read the same figures as before to the fourth digit at tt, slow and fast (fmax 4.30796, 4.22787 and 4.37767 GHz, overlap 1.0506, 0.8111 and 1.2738 steps) and ran slow_passives through (fmin 3.787, fmax 4.448 GHz, 1.08 steps). The model bench's load runs met the same stall at fast (doc/notes/model-load-first-step.md).
