# Edge noise: free nodes in the stage copies cost a thousand Newton steps

The edge sources of the noise bench (`benches/noise_edges.py`) run a `.noise` at the instant each stage of ref_buf, pfd, the pump, the divider and the retiming cell crosses, on a copy of the stage's block whose nets are forced to their values from a noiseless transient of the real edge.

**Fault.** The first copies forced only the stage's inputs and left the rest of the block free: latches, dynamic nodes of the true single-phase flip-flops and the keeper of cml2cmos. Their operating point found a state of the latch other than the one of the transient, or none, and took about a thousand Newton steps by source stepping. Each `.noise` repeats its operating point, so the edge group took 413 s of ngspice CPU at tt, more than the rest of the bench.

**Fix.** Every net of the copy is forced at its value at the crossing by a voltage source, except the nets of the stage's own device stack (its output, held, and its inner nodes). The operating point then converges in a few steps, and the stage noise group takes about 23 s at tt (`signoff sim signoff/lapvane.toml noise --corner tt`, schematic). The output is held at its crossing value and its current read through an H source, so the stage's noise current is the one that moves the crossing. The AC-coupled clock gates of div2_cml and cml2cmos are left free in a second copy, so that their bias noise reaches the edge through the gate's slope.
