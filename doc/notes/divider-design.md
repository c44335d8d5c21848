# divider

## 1 Design

The divider chain turns the 4.0 GHz tank into div_clk at 125 MHz. It is div2_cml (tank to 2 GHz), cml2cmos (2 GHz CML to CMOS) and four div23_tspc cells of the modular 2/3 chain with p = 0, so the total ratio is exactly 32. Each leaf is an xschem schematic in design/ and is simulated as a schematic with estimated wire loads.

div2_cml is a master-slave pair of CML latches with rppd loads. Each latch has two clock switches to ground, one under its data pair and one under its cross-coupled pair, and no tail source, so the latch needs no headroom for a mirror at 1.14 V. The tank is AC-coupled to the switch gates through 150 fF cap_cmim, so about 85 % of its swing arrives, and 10 kohm rppd resistors bias the gates from a diode replica (XMR) that carries the 50 uA of ibias. Each 8 um switch is four times the 2 um replica, so it carries about 200 uA at balance and more at the peaks of the clock. The gates sit near 0.6 V over the corners. The outputs are taken from the latch that tracks while inp is above inn, so outp and outn change after the rising differential crossing of the tank. The four loads are equal, so the circuit is symmetric, and a simulation must start it off balance by an initial condition.

cml2cmos AC-couples each CML side into a self-biased inverter (rppd feedback of 20 kohm) and squares it with a second inverter. A weak cross-coupled pair ties the two sides together and holds them complementary. The A side is buffered to out, and the B side drives an equal dummy. out is high while inp is above inn.

div23_tspc follows the modular 2/3 cell described in 'A 90nm Digital Phase-Locked Loop based on a Multi-Delay Coarse-Fine Time to Digital Converter' (ch. 5) and 'Design of an 800 MHz Clock Generator for High-Speed Delta-Sigma ADC' (ch. 3). Two positive-edge TSPC flip-flops on clk hold the state. Their first stages are clocked NAND gates, so the logic costs no extra stage:

    q(next)  = not q or (p and m)
    m(next)  = modin and not q and not m
    out      = q,  modout = m

With p low, q toggles on every clk edge whatever the state of m. With p high, the cell holds q high for one extra clk period once in each cycle of modin. Four cells give N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, where cell 0 is clocked by cml2cmos.

div_clk is taken from modout of the first cell rather than from out of the fourth. The first cell retimes it with the 2 GHz clock, so its delay does not add up the four cells and it carries no ripple jitter from them. It is high for one 2 GHz period (0.5 ns, 6 % duty cycle), so the PFD and the logic must use its rising edge only. out of the fourth cell is a 50 % duty-cycle alternative with about 0.5 ns more delay.

## 2 Ports

The ports of the three leaves are listed below in the order of the subcircuits. Loads were measured in benches/divider.sp where a figure is given.

| Block | Port | Direction | Function | Load or drive |
|---|---|---|---|---|
| div2_cml | inp, inn | in | tank la, lb | about 20 fF each (150 fF in series with the clock gates) |
| div2_cml | outp, outn | out | 2 GHz CML, outp high after a rising tank crossing | 0.39 to 0.42 V swing each side at 0.16 V of drive a side, growing with the drive |
| div2_cml | ibias | in | 50 uA sourced by bias iout1 | replica diode, 0.61 V at tt |
| cml2cmos | inp, inn | in | div2_cml outp, outn | 30 fF in series with an inverter gate |
| cml2cmos | out | out | 2 GHz CMOS clock of cell 0 | 41 ps rise (10 to 90 %) into cell 0 |
| div23_tspc | clk | in | clock, rising edge | eight clocked gates (w=0.6u to 1u) |
| div23_tspc | p | in | 1 adds one clk period per cycle | one NAND input (w=0.5u p, 0.5u n) |
| div23_tspc | modin | in | modout of the next cell, vdd on the last | one NAND input (w=1u p, 0.8u n) |
| div23_tspc | out | out | clock of the next cell | inverter w=2u/1u |
| div23_tspc | modout | out | modin of the previous cell, div_clk on cell 0 | inverter w=3u/1.5u |

## 3 Performance

The figures below come from `make divider-bench` (doc/records/divider.txt, schematic), which drives the chain from vco_core and the coil with clk_buf on the tank and the bias leaf's currents, and loads div_clk with 23 fF (PFD fb, logic clock input and wire, all estimates). Power, delay and input capacitance are taken in band 7 at vctrl 0.55 V, and the ratio at the lowest (band 15, 0.25 V) and highest (band 0, 0.85 V) tank frequencies as well. The supply currents leave out the 50 uA of ibias, which the bias leaf supplies.

| Figure | tt | slow | fast |
|---|---|---|---|
| Division ratio, lowest to highest frequency | 31.99 to 32.00 | 32.00 | 31.98 to 31.99 |
| Tank frequencies covered (GHz) | 3.64 to 4.37 | 3.54 to 4.27 | 3.74 to 4.44 |
| Smallest tank swing of the three points (V, differential peak) | 0.74 | 0.67 | 0.81 |
| div2_cml power (mW) | 2.02 | 1.62 | 2.43 |
| cml2cmos power (mW) | 0.28 | 0.23 | 0.34 |
| div23_tspc, four cells (mW) | 0.17 | 0.14 | 0.20 |
| Delay, tank rising crossing to div_clk rising (ps) | 355 | 493 | 265 |
| Input capacitance of inp (fF) | 23.6 | 23.2 | 24.0 |

The ratio is read over two div_clk periods against the tank cycles counted in them, so a deviation of a few thousandths is the tank's drift over the count. One corner of the bench takes about 5 minutes of CPU. `make divider-start` (doc/records/divider-start.txt) runs the same chain from balance with the tank swing cut to about 0.31 V differential peak at the divider inputs by a cap_cmim divider, which is half the smallest slow swing (0.647 V in band 15 at 0.25 V), and divides by 32 at both ends of the range at tt, slow and fast.

## 4 Start

The chain divides from any state of the TSPC nodes. With q, mb and the dynamic nodes of the four cells set at random to 0, 0.6 or 1.2 V (four fixed seeds), out of the fourth cell and div_clk settle to a period of 16 clk periods within one output period. The first div_clk period after the start can be short or long, and the first valid edge comes about one output period after clk0 starts, because the modulus chain must flush once. A run with p = 1, 1, 0, 1 divides by 27, as the formula above gives.

The operating point of the chain needs `rshunt=1e12`, because the TSPC cells leave nodes floating at DC. A loop deck that starts from initial conditions must set the state of div2_cml (outp, outn, bp, bn) and of each cell (q, mb) with the rest, to get a known first edge.

## 5 Open items

No mismatch run of the divider has been made. The ratio check of the osc bench covers div2_cml and cml2cmos in every band at both ends of the window, while the four TSPC cells are run only by the two make targets.
