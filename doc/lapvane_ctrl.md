# lapvane_ctrl

## 1 Design

lapvane_ctrl starts the PLL, picks the oscillator band, enables the loop and watches the lock. It is synthesisable SystemVerilog (`rtl/lapvane_ctrl.sv`) with two clock domains. Everything except the div_clk edge counter runs on ref_clk. Each domain has its own reset synchroniser (asynchronous assertion, release after two clock edges), the div_clk count crosses in Gray code through two flip-flops, and phase_ok passes a two-flop synchroniser.

After reset the sequencer asserts bias_en and waits at least 256 reference cycles (2.05 µs) for the bias and the tank to start, which covers the 1.5 µs in which the bias leaf shorts the filter of the core's tail reference. The wait ends only when div_clk has given 16 or more edges over its last 32 reference cycles, and it is extended in steps of 32 cycles until it does. After 32 such steps (about 10.2 µs) cal_fail is set. The band search then holds vctrl at vmid (hold asserted, cp_en low) and runs a 4-bit binary search from code 8. Each trial waits 32 reference cycles for the code to settle and counts div_clk edges over the next 256. A count of 256 or more accepts the code, because a higher code adds bank capacitance and lowers the frequency. Every trial's count is kept. When every trial was rejected, code 0 is counted as a fifth trial. The search ends on whichever of the last accepted and the last rejected code counted nearer to 256 (the accepted one on a tie). A search takes 9.2 µs, or 11.5 µs with code 0.

If the final count misses 256 by more than 3 (one band step), cal_fail is set, vctrl stays at vmid and lock is never claimed. Otherwise acquisition releases hold and enables the pump. Lock is declared after 64 consecutive reference cycles with phase_ok. If 1000 reference cycles (8 µs at 125 MHz) pass without lock, cal_fail is set and the loop is parked at vmid. In lock, four consecutive cycles without phase_ok declare the lock lost and start a new search. cal_fail is left by a search restart or a reset.

The frequency checker, the missing-reference detector and the sticky flags are not built yet. FLAGS reads zero and the flags output is tied low, and the WINDOW register already holds the checker's settings.

## 2 Ports

The ports are listed below. The bus is synchronous to ref_clk.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock from ref_buf |
| div_clk | in | 1 | divided clock, rising edge only (0.5 ns pulse) |
| rst_n | in | 1 | asynchronous reset, active low |
| bus_addr | in | 2 | register address |
| bus_wdata | in | 16 | write data |
| bus_write | in | 1 | write strobe, one ref_clk cycle |
| bus_rdata | out | 16 | read data, registered, of the address at the last edge |
| band | out | 4 | bank code of vco_core |
| hold | out | 1 | ties vctrl to vmid and stops the pump |
| cp_en | out | 1 | pump enable |
| bias_en | out | 1 | bias enable |
| phase_ok | in | 1 | low in a cycle where UP or DN stayed high too long past its own rising edge. It stays high for 100 ps pulses and falls for 700 ps pulses at tt, slow and fast, and the width at which it falls moves with the corner. |
| flags | out | 3 | monitor flags, tied low until the monitor is built |

## 3 Registers

The registers are listed below with their reset values.

| Address | Register | Bits | Field | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 | enable (low parks the PLL with bias off) | 1 |
| 0 | CTRL | 1 | manual band, no search | 0 |
| 0 | CTRL | 5:2 | band override value | 0 |
| 0 | CTRL | 8 | search restart, write 1, reads 0 | 0 |
| 1 | WINDOW | 11:0 | frequency-check window W in reference cycles | 256 |
| 1 | WINDOW | 15:12 | miss threshold in counts | 2 |
| 2 | STATUS | 0 | locked | 0 |
| 2 | STATUS | 1 | searching | 0 |
| 2 | STATUS | 2 | cal_fail | 0 |
| 2 | STATUS | 7:4 | band code | 8 |
| 3 | FLAGS | 2:0 | reserved for lock_lost, freq_err and ref_missing | 0 |

## 4 Verification

The logic bench (`python3 benches/logic.py`, command bench `logic`) closes the loop around the real-number model in Verilator, with lapvane_ctrl driving band, hold, cp_en and bias_en and the model's detector driving phase_ok. It reads STATUS over the bus every reference cycle. Each case starts from power-up with the nominal parameters (`tests/cases/model_nominal.params`) and the nominal table unless stated. The tank start is drawn per case from a seeded generator within one reference period, so each case counts at its own window phase, and the expected codes are found by running the search over every count that phase allows. The cases are listed below.

| Case | Passes when |
|---|---|
| 21 targets from band 7 to band 8 in twentieths of a step | locked within 20 µs on an allowed code, lock point inside 0.25 to 0.85 V, no cal_fail, no model assertion |
| 3.92, 4.00 and 4.08 GHz | as above |
| tank starting 2 µs after bias_en, 3.92 GHz | as for the targets above |
| tank that never starts | cal_fail within 20 µs without a search, lock never claimed, hold asserted |
| 3.50 GHz, below every band | cal_fail within 20 µs, lock never claimed, hold asserted |
| 4.10 GHz with bands 0 to 7 moved 200 MHz up, between bands 7 and 8 | as above |
| a 5 MHz/V table 1.2 counts off band 7 | as above, by the acquisition time-out |
| 3 ns reference jump 20 µs after power-up | lock lost within 200 ns, a new search, lock again |
| loop opened 16 µs after power-up, reference ±0.3, ±1.0 and ±1.3 % off | lock lost within 1 µs and never claimed again |
| search restart written to CTRL after lock | a search right after the write, lock again |
| manual band 6 written before the bias start ends, 4.06 GHz | no search, lock on band 6 inside the window |
| reset of 20 ns at 5 µs, in the search | the search starts again and locks |

An Icarus test (`tb/ctrl_reset_tb.sv`, iverilog -g2012) holds every input but the clocks unknown through reset and counts the outputs that are unknown while reset is asserted, after its release and in the band search.

The bench also runs Verilator lint with -Wall and yosys (read_slang, synth, check -assert), each counted as one check. yosys maps the design to 350 flip-flops and about 1430 gates, of which 192 flip-flops keep the trial counts.

The results are shown below. They come from `signoff sim signoff/lapvane.toml logic --corner tt` on RTL and the model, which took 5.0 s of CPU once the model was built (the Verilator build of the model takes about 22 s of CPU).

| Figure | Value |
|---|---|
| failures | 0 of 41 checks |
| unknowns | 0 |

The planted fault `tests/faults/search_ends_on_accepted.patch` makes the bench read failures = 7 (six cases, and lint for the signal it leaves unused).
