# div2_cml stayed in its balanced state in simulation

With symmetric loads, the transient of div2_cml stayed at outp = outn and bp = bn for the whole run, while the clock switches toggled. ngspice has no noise in a transient, and the balanced solution of the master-slave loop is exact when both halves are identical.

XRLA1 was made 2 % longer than the other three loads (l=3.47u against 3.4u). The resulting offset of a few millivolts is below the mismatch that a real pair will show, and it sets the direction in which the loop leaves the balanced state. The chain run of benches/divider.sp at tt starts dividing within the first tank cycles.

At the slow corner the loop leaves the balanced state slowly. A run started with uic from a warm state stayed within 7 mV of balance for 5 ns before it began to toggle, so the growth is only about 1.3 per tank cycle there.
