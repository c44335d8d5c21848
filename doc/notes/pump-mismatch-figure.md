# Pump bench: mismatch figure of two clusters

Each mismatch sample prints one static_error_ps, the error of largest magnitude over 0.25, 0.55 and 0.85 V. At slow the nominal errors straddled zero (−9.5 to +2.8 ps), so the worst point changed sign from sample to sample and the ten values fell into two clusters. Their three sigma read about ±40 ps where the spread of each point alone gives about ±15 ps.

The row's figure stays the worst over the window, because that is what a die must meet, and it is still printed exactly once a sample. Beside it each sample and the nominal run now print the error of every point under its own name (static_error_025_ps, static_error_055_ps and static_error_085_ps), which no row reads, so the spread of each point can be seen. The errors at the three points were also centred (doc/notes/pump-replica-matching.md), so the worst point keeps one sign more often.

It shows in every run of the pump bench, for example `signoff sim signoff/lapvane.toml pump --corner slow -j 2`.
