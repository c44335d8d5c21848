# Model bench: the vctrl load run's first time step

On the extracted core the model bench's load run at fast (band 8, vctrl 0.25 V) stopped at its first step, "Timestep too small; time = 1e-13", in the same way with gmin stepping, source stepping and gear integration. The run starts with la, lb and the tail held by clamps that let go at the first time point, and ngspice takes its first step from the print step of the tran line (10 ps). With a 1 ps print step and the largest step kept at 10 ps the run goes through.

Every load run now prints at 1 ps (LOAD_PRINT in benches/model.py). At tt the loads moved by at most 0.001 pF (0.934, 0.780 and 0.626 pF in all at 0.25, 0.55 and 0.85 V) and the model rows did not move beyond the last digit (`signoff sim signoff/lapvane.toml model --corner tt` and `--corner fast`, extracted core).
