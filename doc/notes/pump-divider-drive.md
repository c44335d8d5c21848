# Pump bench: fb from the divider cell

The pump bench drove fb with a 75 ps ramp through 50 ohm, while the loop's div_clk is the modout pulse of the first div23_tspc cell. An earlier trial with the real cell was taken out again, because cml2cmos missed the first clock edge after the operating point at slow, which put the divide-by-2 in the other phase, the source-to-fb delay was set at tt only, and each cycle cost about 2.6 times the CPU.

## 1 Drive

fb is now the modout of one div23_tspc cell clocked by cml2cmos, with the top level's loads. The parts of the drive are listed below.

| Part | Bench element | Reason |
|---|---|---|
| 2 GHz CML input | a sine on each side through the kit resistor of div2_cml's load (rppd 1/3.4 µm) and 3 fF of wire | swing at d2p of 0.380, 0.380 and 0.340 V peak to peak at tt, slow and fast, the swing of div2_cml into cml2cmos (doc/notes/divider-swing.md) |
| clk2 load | a second div23_tspc cell | the clock input that the first cell drives in the chain |
| modin | a 1 ns pulse with 40 ps edges through 1 kohm, from 950 ps before to 50 ps after the planned fb edge | the second cell's modout, which in the chain follows the clock edge before by about one cell delay |
| div_clk load | pfd input, 10 fF of wire and 5 fF of logic | as before |

div2_cml itself driven by the tank was not used, because the tank would add the core's start and its bias settling to every run.

In the mismatch samples and in the nominal runs at 0.25 and 0.85 V the sine runs only from the start of each reference period to the falling crossing after the edge that ends the fb pulse, and rests at its midpoint in between (doc/notes/pump-bench-cpu.md).

## 2 Divider phase and delay

The sine starts at a falling crossing, and the converter's latch and the cell's dynamic nodes start from initial conditions that match it. The converter then takes the first clock edge at every corner, and the divide-by-2 fires on the planned edge, the third after the start. A sine that starts at its trough gives the AC-coupled converter a one-sided first swing, and in a scratch run at slow the converter then missed every edge until 1.4 ns.

Each run of the bench, nominal or sample, starts with a short delay run (the drive, ref_buf and the pfd, 2.1 ns, ref held low), which measures the delay from the planned clock crossing to fb at half swing and fails when the delay lies outside 150 to 750 ps, that is, when another clock edge fired the cell. The reference edges are then placed by that delay, and every charge and ripple run fails when an fb edge lies more than 100 ps from its planned place.

The delays of the nominal runs of `signoff sim signoff/lapvane.toml pump --corner CORNER --samples 0 -j 1` (schematic) are given below. Each mismatch sample measures its own delay. The delay deck holds ref_buf ahead of the detector and the drive, as the charge deck does, because the mismatch models draw their values in the order of the instances. Without it the first three samples at slow read 489.2, 519.1 and 532.7 ps, the delays of other draws of the divider, and their charge runs put fb up to 16 ps from its planned place. They now read 506.5, 508.8 and 519.8 ps (doc/notes/pump-bench-cpu.md).

| Corner | Source to fb (ps) |
|---|---|
| tt | 370.4 |
| slow | 518.0 |
| fast | 265.5 |

## 3 Figures against the ramp

The static errors moved by about −4.4 ps at tt, −8.5 ps at slow and −1.8 ps at fast. The real fb edge is slower than the ramp, and more so at slow, so the detector sees it later. The table gives the nominal runs above, against the ramp figures of the last CI run (doc/notes/pump-bench-cpu.md).

| Corner | Ramp, 0.25 / 0.55 / 0.85 V (ps) | Divider cell, 0.25 / 0.55 / 0.85 V (ps) |
|---|---|---|
| tt | +0.82 / −1.29 / +0.78 | −3.61 / −5.64 / −3.63 |
| slow | −1.94 / −0.68 / +7.46 | −10.41 / −9.05 / −1.22 |
| fast | +2.96 / +1.16 / −0.76 | +1.12 / −0.62 / −2.48 |

The tt and slow runs placed the first planned edge at 2.25 ns and ran the ripple at 4.9 ps. The fast run is the bench as committed (first edge at 1.25 ns, ripple at the charge settings). Both changes are covered in doc/notes/pump-bench-cpu.md.
