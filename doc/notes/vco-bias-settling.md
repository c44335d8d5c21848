# vco_core bias nodes settled over 20 to 70 ns

The bias nodes of the core took 20 to 70 ns to settle after a start, so the tank frequency kept moving long after the kick. Every run that waits for the tank (the loop bench's settle, trim and open runs) paid for it, and the 24 ns varactor-gate relaxation is a Kvco doublet near 7 MHz that no model carries. With vctrl held at 0.55 V in band 6 at tt, the frequency of the old core still moved 9.35 MHz from 50 ns after the kick to the end of a 200 ns run.

## 1 Cause

The tail gate filter was RF (21 kohm) into CF (0.6 pF) and the gate of the tail mirror, whose Cgg is about 2.8 pF with 160 units. MB0 adds its own 1/gm of about 1.2 kohm in series with RF. The pole was near 2.2 MHz (72 ns), not the 12 MHz written beside RF and CF. The varactor gates relaxed through 21 kohm onto about 1.1 pF, and ga2, gb2, ga3 and gb3 also through the 12 and 15 kohm source resistance of the undecoupled 20 uA divider that sets vbm and vbl. The bank switch nodes of bits 2 and 3 relaxed through 31 kohm onto 4 and 8 units of coupling capacitance.

## 2 Fix

Every bias node now settles with a time constant under 10 ns at tt, counting the gate capacitance it drives. The changes are the following.

| Device | Before | After | Reason |
|---|---|---|---|
| RF | 21 kohm (0.5/40 um) | 0.5 kohm (2/3.6 um) | MB0's 1/gm already gives 1.2 kohm, so RF near 3 kohm would still give 17 ns |
| CF | 0.6 pF | removed | the 4.2 pF of the 240-unit tail mirror's gates is filter enough |
| RGA1 to RGB3 | 21 kohm (0.5/40 um) | 5 kohm (0.5/9.5 um) | gate time constant 4 to 7 ns |
| RD2, RD3, RD4 | 20 uA divider, 16, 16 and 28 kohm | 150 uA divider, 2.1, 2.1 and 3.7 kohm | vbm and vbl from 1.6 and 2.0 kohm |
| R2A, R2B | 31 kohm | 15.5 kohm | 4 units of bank capacitance |
| R3A, R3B | 31 kohm | 7.8 kohm | 8 units of bank capacitance |

The time constants below come from a scratch deck of the bias leaf and vco_core with la and lb held at 0.65 V, vctrl at 0.55 V and every band bit low (schematic, tt). A 10 ps charge pulse was put on each node, on both sides of a pair at once, and the time to fall to 1/e of the first deviation was read. For ga2 and ga3 this is the common mode, which also moves vbm and vbl.

| Node | Before (ns) | After (ns) |
|---|---|---|
| tgate | 71.9 | 8.3 |
| ga1, gb1 | 22.3 | 5.4 |
| ga2, gb2 with vbm | 21.5 | 4.1 |
| ga3, gb3 with vbl | 36.6 | 6.7 |
| s0a, s0b | 2.5 | 2.5 |
| s1a, s1b | 4.8 | 4.8 |
| s2a, s2b | 9.6 | 5.1 |
| s3a, s3b | 19.1 | 5.7 |

The tgate figure after the change was read with the tail mirror at 240 units. The switch nodes were not run with the bits high, where the switch gate adds its channel capacitance.

The lower gate resistors cost the tank about 2 % of its loss for each varactor group, 6 % in all, and R3A and R3B about 1.6 % when bit 3 is off (estimate from the coupling ratio and the coil's 302 ohm parallel resistance). The divider draws 150 uA, or 0.18 mW at tt, where it drew 24 uW. The tail gate pole moved from 2.2 MHz to about 20 MHz, so more bias noise between those frequencies reaches the tail. The jitter bench that must count it is not built yet.

## 3 Results

The table below gives the core start runs of `make core-settle` (benches/core_settle.sp, bias leaf, vco_core, coil, div2_cml, cml2cmos and clk_buf with their loads, band 6, vctrl 0.55 V, schematic). doc/records/core-settle.txt has since been rerun on the extracted core (0.050, 0.096 and 0.104 MHz), and the table keeps the schematic figures. The frequency is read over 16 cycles every 4 ns from 50 ns after the kick, and the final frequency is the mean of the windows from 180 ns. The before row is the same deck on the core as it was before this change, by hand at tt.

| Core | Corner | settle_dev_mhz | f_final_ghz | swing_v | tail_v | core_ma |
|---|---|---|---|---|---|---|
| before | tt | 9.35 | 4.0377 | 0.748 | 0.311 | 2.01 |
| after | tt | 0.194 | 3.9847 | 0.872 | 0.250 | 2.91 |
| after | slow | 0.085 | 3.8866 | 0.862 | 0.142 | 3.03 |
| after | fast | 0.275 | 4.0728 | 0.874 | 0.350 | 2.92 |
| no CF | tt | 0.119 | 3.9848 | 0.872 | 0.250 | 2.92 |
| no CF | slow | 0.080 | 3.8867 | 0.862 | 0.142 | 3.03 |
| no CF | fast | 0.187 | 4.0730 | 0.874 | 0.350 | 2.92 |

With CF still in, the fast corner missed the 0.2 MHz limit and tt met it by only 6 kHz. With the 200-unit mirror the same deck read 0.095 MHz at tt and 0.057 MHz at slow, and the 40 more units raise the tail gate time constant from 6.9 to 8.3 ns. A hand run of the deck at tt that printed every window (schematic) read -0.19 MHz at 50 ns, -0.07 MHz at 62 ns and -0.03 MHz from about 80 ns on, so a part near 12 ns and a smaller, slower part remain. The slower part was not traced, and nodes outside the core, such as the mirror gates of the bias leaf, were not measured. The same deck with CF taken out (scratch netlist, schematic) read 0.119 MHz at tt and 0.187 MHz at fast with the same swing, tail voltage and current to 0.1 %. CF was then taken out, which brings the tail gate from 8.3 to about 7.3 ns (the 0.6 pF of CF against 4.2 pF of mirror gates). The rows marked "no CF" in the table above are the design as it stands.

The oscillator rows hold on the changed core. The table below gives `signoff sim signoff/lapvane.toml osc --corner CORNER` at tt, slow and fast and `build/venv/bin/python benches/handrun.py benches/osc.sp slow_cold` (schematic). The swing before the change is the osc figure of the cold-corner change alone (doc/notes/vco-pair-threshold-cold.md), with the 200-unit mirror.

| Corner | fmin_ghz | fmax_ghz | overlap_steps | kvco_mhz_per_v | kvco_min/max | swing_min_v | before |
|---|---|---|---|---|---|---|---|
| tt | 3.603 | 4.296 | 1.27 | 200 | 150 / 197 | 0.859 | 0.820 |
| slow | 3.503 | 4.216 | 1.02 | 195 | 140 / 197 | 0.801 | 0.762 |
| fast | 3.701 | 4.371 | 1.49 | 190 | 145 / 201 | 0.880 | 0.852 |
| slow_cold | 3.512 | 4.223 | 1.04 | 188 | 126 / 205 | 0.904 | 0.888 |

The 240-unit mirror more than makes up the swing that the lower gate resistors take. With 200 units and the same resistors, the osc bench gave 0.778, 0.728 and 0.808 V at tt, slow and fast. The fixed capacitance was not changed, because the range keeps at least 0.13 GHz of margin at both ends (fmax at slow). Kvco stays within 130 to 215 MHz/V at tt, slow and fast, and falls to 126 MHz/V at slow_cold.

`build/venv/bin/python benches/handrun.py benches/divider.sp slow_cold` divides by 31.998 to 32.013 with a smallest differential peak of 0.503 V, 1.93 mA in the core and 0.183 V of tail (schematic). The model bench (`signoff sim signoff/lapvane.toml model --corner tt`, and fast) gives the loop figures below, against 4.34 MHz and 57.6 degrees at fast before the change.

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg | lock_us |
|---|---|---|---|---|
| tt | 3.058 | 3.393 | 58.54 | 11.41 |
| fast | 3.232 | 3.858 | 58.41 | 11.53 |

Without CF, `build/venv/bin/python benches/handrun.py benches/divider.sp slow_cold` still divides by 31.991 to 32.013 with a smallest differential peak of 0.502 V, 1.92 mA in the core and 0.183 V of tail, and `signoff sim signoff/lapvane.toml model --corner fast` gives 3.235 to 3.899 MHz, 58.34 degrees and 11.50 us (schematic). The osc bench was not rerun by hand without CF. The fast corner of core-settle keeps only 13 kHz of margin, and the slow remainder of about 0.03 MHz that outlasts the tail gate was not traced.
