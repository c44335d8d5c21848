# Pump bench at slow_cold and slow_passives

The pump bench with its divider drive failed at two of the four crossings of `make crossings-pump.py` (schematic, doc/records/crossings-pump.txt). At slow_cold the delay run lost its operating point. At slow_passives the first charge run put an fb edge 509 ps from its planned place. Both causes lie in the bench. The bench of a6c817d, before the filtered tail reference, fails in the same way at both crossings (`benches/handrun.py benches/pump.py slow_cold`, and slow_passives the same, in a clone of a6c817d). Its delay deck is the same file, because bias and vco_core are the only cells that changed since, and neither is in that deck.

## 1 Operating point at slow_cold

Dynamic and true gmin stepping ran into NaN on every node of the delay deck at slow_cold, with KLU and with the default solver, and source stepping failed too. ngspice reports this loss as "Transient op failed, timestep too small", so the bench took it for a breakpoint stall and repeated the run with its second step limit, which cannot help. The same deck converges by dynamic gmin stepping with itl1=1000.

A run whose operating point the default solver loses is now repeated once with itl1=1000, and the later runs of the bench keep that limit. A lost operating point is no longer taken for a stall. The nominal runs at tt, slow and fast (`signoff sim signoff/lapvane.toml pump --corner tt -j 1 --samples 0`, slow and fast the same) never reach this step, and every waveform file they wrote was byte for byte the same before and after the change, as were the figures at fast_hot_low and fast_passives.

## 2 Converter drive at half the swing of div2_cml

With its operating point found, the slow_cold delay run gives no fb edge ("the delay run needs exactly one fb edge, it gave 0" in the run log of the record), because cml2cmos does not toggle on the bench's 2 GHz sine. At slow_passives the converter misses the first half cycle of each burst after the 6 ns rest. The second and later bursts then hold three rising edges instead of four, the divide-by-2 changes its parity, and fb comes one 2 GHz period early in every second cycle.

The sine is about half the swing of div2_cml. The 0.38 V of doc/notes/divider-swing.md is a single-ended amplitude, while the bench set the peak-to-peak swing at d2p to it. The table gives the fundamental of div2p and of the converter's gate node (gatea) with div2_cml driven by the tank (band 7, vctrl 0.55 V, 12 to 14 ns of a hand run of the divider bench's circuit). The bench's sine of 0.212 V gives 0.194 V at d2p and 0.168 V at gatea (slow_passives).

| Corner | div2p (V peak) | gatea (V peak) |
|---|---|---|
| tt | 0.399 | 0.341 |
| slow | 0.359 | 0.321 |
| fast | 0.417 | 0.335 |
| slow_cold | 0.314 | 0.281 |
| fast_hot_low | 0.373 | 0.306 |
| slow_passives | 0.353 | 0.309 |
| fast_passives | 0.402 | 0.333 |

Hand runs of the slow_cold delay deck gave regular converter edges and one fb edge from a source amplitude of 0.35 V (0.57 V peak to peak at gatea), and missed or irregular edges at 0.24, 0.27 and 0.30 V. div2_cml gives 0.59 V peak to peak at gatea there, so a sine of that fundamental only just toggles the converter at ss and −40 °C. The divider chain driven by div2_cml itself divides by 32 at slow_cold (doc/records/crossings-divider.txt), so no block stops working, but the converter's margin at slow_cold is small and is listed here.

## 3 Drive matched to div2_cml

The committed bench keeps its drive, so the record shows the two failures. A copy of the bench with each corner's source amplitude set to its div2p fundamental over 0.915 (the bench's ratio of d2p to source) ran at every corner and crossing with the commands above. The amplitudes were 0.436, 0.392 and 0.456 V at tt, slow and fast, and 0.343, 0.408, 0.386 and 0.439 V at slow_cold, fast_hot_low, slow_passives and fast_passives. Its slow_cold delay run again needed itl1=1000. The table gives its figures against the committed bench (schematic).

| Corner | Committed: static error at 0.25 / 0.55 / 0.85 V (ps), worst spur (dBc) | Matched drive: the same |
|---|---|---|
| tt | −3.53 / −5.28 / −3.02, −71.63 | −3.60 / −5.51 / −3.25, −71.03 |
| slow | −10.40 / −8.69 / −0.52, −68.76 | −10.46 / −8.78 / −0.36, −67.86 |
| fast | +1.18 / −0.41 / −2.30, −73.17 | +1.20 / −0.55 / −2.34, −73.27 |
| slow_cold | fails | −21.45 / −21.08 / −11.93, −79.21 |
| fast_hot_low | +4.02 / +3.26 / +1.86, −65.61 | +3.89 / +3.22 / +1.68, −64.35 |
| slow_passives | fails | −10.31 / −8.49 / +2.27, −64.56 |
| fast_passives | +2.88 / +0.86 / −2.10, −77.16 | +2.81 / +0.85 / −2.18, −75.58 |

The matched drive moves the tt, slow and fast figures by up to 0.25 ps and 0.9 dB and the source-to-fb delay by 25 to 58 ps. Taking it needs those corners rerun with their mismatch samples, and SAMPLE_ZEROS and SAMPLE_CHORDS checked against the new nominal runs. The static error of −21.5 ps at slow_cold, against −1.4 ps in the ramp-driven record, was not traced further.
