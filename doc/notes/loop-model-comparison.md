# Loop: the model was compared with its own oscillator at slow and fast

At slow and fast the loop bench compared the real-number model only with the settling run. Both took their oscillator from the same three-point fit of the loop bench, and both divided ideally, so only the detector and pump half could differ. The model that makes the bandwidth, phase-margin and lock rows takes the model bench's tank table, which no comparison read.

The model under comparison now takes every parameter from the model bench's own runs in the same command, with its band's row of the tank table. The loop bench runs the table's walk from the probe band to the loop's band only, with the same starts, so that row reads as in the whole table. At slow and fast the model is also compared with the ten-cycle check run on transistors, with the same first error and the same 20 ps reference shift at cycle 5, in percent of the shift. Both differences are printed (model_error_settling_pct and model_error_check_pct), and the larger is model_error_pct.

The first run of this comparison (`signoff sim signoff/lapvane.toml loop --corner slow -j 1`, previous core, schematic) read 77.33 % against the check run and 17.39 % against the settling run. The model started at its own lock point, while the transistor tank ran 0.43 MHz above 4 GHz within the trim tolerance, and the model balanced at the detector bench's +2.25 ps where the settling run settled at −9.24 ps. Each model run now starts where its band gives the start frequency of its transistor run (the open check's first window, or the fitted oscillator of the settling run), and at slow and fast its pump carries the settled error of the settling run. The same saved runs then gave 3.47 % and 11.39 % (scratch rerun of the model alone).

On the settling core, `signoff sim signoff/lapvane.toml loop --corner CORNER -j 1` (schematic) gives the following.

| Figure | tt | slow | fast |
|---|---|---|---|
| model_error_loop_pct | 9.18 | | |
| model_error_settling_pct | | 11.21 | 3.79 |
| model_error_check_pct | | 2.56 | 3.09 |
| model_error_pct | 9.18 | 11.21 | 3.79 |

At tt the typical closed run measures no settled error, so the model keeps the detector bench's static offset (−2.01 ps).
