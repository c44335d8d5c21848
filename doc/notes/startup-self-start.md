# Start-up bench: the settling core starts from the ramp

The start-up bench (`benches/startup.sp`) ramps VDD from zero in 200 ns under the bias leaf, vco_core, the coil and the tank's loads, and puts a 0.1 fC impulse into la at 250 ns to stand in for device noise. It failed at fast_passives on the core with the settling bias nodes (`make crossings`, schematic), because the tank reached 90 % of its swing at 196.5 ns, before the impulse, and the deck took that for a failure.

The cause is the faster core. With the tail gate settling in about 7 ns instead of 70 ns, the tail current comes up with the ramp, and the balanced point of the core is unstable enough that the tank grows from the numerical asymmetry of the ramp alone. That is a start, and the earlier the better.

The deck now prints `ramp_start_ns`, counted from the start of the ramp, when the tank reaches 90 % before the impulse, and `start_ns`, counted from the impulse, otherwise. It still fails when the tank does not oscillate. The runs below are `build/venv/bin/python benches/handrun.py benches/startup.sp CORNER` at the two crossings and `make startup-bench` at tt, slow and fast (doc/records/startup.txt), all schematic.

| Corner | Figure | Value (ns) | vmid_ns | swing_v |
|---|---|---|---|---|
| fast_passives | ramp_start_ns | 196.5 | 187.1 | 0.797 |
| slow_cold | start_ns | 5.1 | 235.4 | 0.765 |
| tt | start_ns | 62.9 | 198.6 | 0.922 |
| slow | start_ns | 205.4 | 198.8 | 0.906 |
| fast | ramp_start_ns | 195.0 | 187.6 | 0.913 |

At slow_cold the tank crosses 90 % only 5.1 ns after the impulse, which is too fast for a 0.1 fC kick alone, so it was most likely growing from the ramp there as well.
