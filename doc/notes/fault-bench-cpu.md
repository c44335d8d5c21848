# Fault benches

A `[[fault]]` reruns the bench of its row at every corner, with the row's mismatch samples. The two circuit faults run the shortest bench that holds the slipped cell and has a row that the slip moves, and neither was retargeted.

## 1 Benches that could catch the slips

The table lists the CPU of each bench in the clean-clone CI run of 9101dbd (doc/notes/ci-cpu-budget.md, section 2) and whether it holds the pump or the output stage of clk_buf.

| Bench | CPU, three corners (s) | Holds cp | Holds clk_buf | Rows |
|---|---|---|---|---|
| model | 304 | yes (pump currents) | as a load on la and lb | bandwidth, phase margin, lock time, monitor |
| buffer, 30 samples | 367 | no | yes, with its 100 fF loads | duty_cycle |
| osc | 516 | no | as a load on la and lb | range, band overlap |
| pump, nominal and 30 samples | 3295 | yes | as a load in the Kvco runs | spur, static error |
| loop | 3096 | yes | yes | lock, model agreement, power |

## 2 pump_reference_doubled

The slip draws the pump's reference device MN1 twice as wide, which halves Icp and brings bandwidth_min_mhz to 1.668 MHz at tt against the specification's 2.0 MHz (doc/model_bench.md). The model bench is already the shortest bench that holds the pump, and its row is a row of the model, so the fault stays on spec:bandwidth_low.

## 3 clk_buf_load

The slip draws the outp load R8 of clk_buf 4 µm wide in place of 8 µm. The only bench shorter than the 30 buffer samples is the model bench, where clk_buf is only a load on the tank. With the patch applied in the worktree and `make netlist`, `signoff sim signoff/lapvane.toml model --corner tt -j 1 --out build/signoff/model_fault_tt` (schematic) gave the figures below, beside the same command on a clean copy of a6c817d. The patch was reverted at once and the netlists rebuilt.

| Figure | Clean | clk_buf_load |
|---|---|---|
| bandwidth_min_mhz | 3.0583 | 3.0582 |
| bandwidth_max_mhz | 3.3965 | 3.3964 |
| phase_margin_deg | 58.53 | 58.53 |
| lock_us | 11.454 | 11.462 |

No row of the model bench moves, because R8 loads only the output side of the stage. The fault therefore stays on spec:duty_cycle, where its ten tt samples missed at 40.08 to 41.81 % against the specification's 47 % (doc/notes/bench-bias-leaf.md). The osc and pump benches hold clk_buf in the same way as the model bench and cost more, so they were not run with the patch.
