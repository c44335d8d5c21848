# Model step run left its oscillator table

The first comparison at fast gave the real-number model an oscillator table of the lock point and two points 30 mV away, and the model counted 6 failed assertions: vctrl reached 0.473 V, 44 mV above the lock point at 0.429 V, in the first cycles after the 100 ps step. The pump's proportional kick stands on C2 for several nanoseconds after each pulse, so vctrl moves far more than its settled value does. An earlier table whose lowest point was the lock point failed 52 assertions while vctrl settled just below it.

The Kvco runs now sit 60 mV either side of the lock point, and the model gets those three points. The symmetric secant also gives the behavioural oscillator of the settling run its local Kvco. The bench prints no model_error_pct while the model fails an assertion.

Runs: `signoff sim signoff/lapvane.toml loop --corner fast` (schematic), 0 failed assertions and model_error_pct 5.00, and scratch comparisons on the same fit before it.
