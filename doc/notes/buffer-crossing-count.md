# Buffer bench counted crossings from the wrong start

The first buffer bench counted rising crossings after the first rising crossing, so every rise it paired was one cycle late and every fall came before its rise. The bench's own check caught it, and all ten mismatch runs failed with "10 measures of the buffer bench failed" instead of giving a wrong duty cycle.

Rises are now counted from 3 ns and falls from the first rise, which pairs each fall with the rise before it. A run of the buffer bench at tt with ten mismatch samples then gave duty_pct of 49.4 to 50.5 %.

The same run showed every control-mode measure result as a `name = value` line, which signoff reads as a figure. Each measure is now redirected to /dev/null, so only duty_pct, swing_mv and power_mw are printed.
