# Pump bench: static error under mismatch at slow

static_error_mismatch (the worst of the three points of each of 10 samples, mean ± 3σ within ±25 ps) misses at slow. With fb from the ramp it read −33.8 to 37.7 ps, because the 0.85 V point sat near +7.8 ps and the others near −1 ps, so the worst point changed sign between samples.

## 1 With fb from the divider cell

The divider drive (doc/notes/pump-divider-drive.md) moves every slow point by about −8.5 ps, so the three points now share one sign, but the figure still misses. `signoff sim signoff/lapvane.toml pump --corner slow --samples 10 -j 2` (schematic, mismatch, the bench as committed with the drive) gives the figures below.

| Figure | 0.25 V | 0.55 V | 0.85 V | Worst point |
|---|---|---|---|---|
| Nominal (ps) | −10.36 | −9.08 | −1.22 | −10.36 |
| Mean of 10 samples (ps) | −9.80 | −8.53 | −0.78 | −8.48 |
| σ of 10 samples (ps) | 6.52 | 6.37 | 5.60 | 9.07 |
| Mean ± 3σ (ps) | −29.4 to 9.8 | −27.6 to 10.6 | −17.6 to 16.0 | −35.7 to 18.7 |

The spread is common to the three points. The difference between 0.85 and 0.25 V has a σ of 2.5 ps over the ten samples against about 6 ps for each point, and two samples turn the 0.85 V point positive (+5.1 and +7.1 ps), which widens the worst-point figure.

## 2 Where the spread comes from

Mismatch was kept on one block at a time by giving every other device mm_ok=0 (scratch runs of the sample path at slow, seeds 1 and 2). The draws of a block then differ from its draws in the full sample, so each run is an independent sample of that block alone. The shifts from the nominal points are given below.

| Block with mismatch | Seed 1, 0.25 / 0.55 / 0.85 V (ps) | Seed 2, 0.25 / 0.55 / 0.85 V (ps) |
|---|---|---|
| pfd | +1.6 / +2.0 / +3.4 | +3.7 / +3.4 / +2.6 |
| cp | +3.0 / +1.7 / −0.4 | +2.1 / +1.4 / −2.2 |
| cp_opamp | +1.6 / +0.3 / +1.2 | +0.7 / +0.4 / +1.2 |
| cml2cmos and div23_tspc | +0.3 / +0.1 / +0.2 | |
| ref_buf | +0.6 / +0.5 / +0.8 | |
| bias | +0.3 / +0.0 / −0.1 | |

The pfd alone, driven by a 40 ps ref ramp and a 130 ps fb ramp at slow, gave a σ of 2.97 ps on the difference of its UP and DN widths over 12 samples (scratch deck, pump switch gates as load). Its input chains, flip-flops and output chains each gave about 3 ps when kept alone, and the first input inverter only 0.54 ps. The fb edge of the divider cell is 183 ps from 10 to 90 % at slow (132 ps at tt, 99 ps at fast, against 89, 68 and 53 ps on ref), so the input chain sees a slower edge than in the pfd bench.

In the pump, the UP and DN currents are matched through the replica branch, so their ratio carries the mismatch of the replica against the main mirrors. MN2R (20/1 µm) gives about 0.9 % of current σ against MN2, which is about 2 ps over the 220 ps reset pulse at slow.

## 3 Attempts

Attempt 1 doubled the replica branch to one fifth of the main mirrors (MN2R and MN2RC 40 µm, MP2R and MP2RC 120 µm, both replica switches 7.2 µm, CREP 4 pF so that the replica loop keeps its pole near 4 MHz). This halves the variance of the DN replica against MN2 and adds 50 µA. The reset pulse, the dead zone and Icp are not touched. The same slow command (schematic, mismatch) gives the figures below.

| Figure | Before, 0.25 / 0.55 / 0.85 V | Attempt 1, 0.25 / 0.55 / 0.85 V |
|---|---|---|
| Nominal (ps) | −10.36 / −9.08 / −1.22 | −10.35 / −8.69 / −0.48 |
| σ of 10 samples (ps) | 6.52 / 6.37 / 5.60 | 6.25 / 6.10 / 5.48 |
| Worst point, mean ± 3σ (ps) | −35.7 to 18.7 | −35.9 to 18.9 |
| Worst spur (dBc) | −68.3 | −67.9 |

The spread of each point fell by about 4 %, so the replica carries only a small part of it, and the row still misses. The change is kept, because it lowers the current mismatch at no cost to the reset pulse or the dead zone.

Two further changes were tried on the nominal models at slow only (scratch charge runs of the bench on edited netlists), and neither was kept. Their static errors are given below.

| Change | 0.25 / 0.55 / 0.85 V (ps) |
|---|---|
| Attempt 1 as above | −10.35 / −8.69 / −0.48 |
| pfd first input inverters halved (0.4/4 µm), 8 fF less on div_clk | −13.79 / −11.81 / −3.67 |
| div23_tspc modout inverter doubled (6/3 µm), not a block of the pump | −9.99 / −8.47 / +0.17 |

The first makes the detector see fb later still. The second shows that the slow fb edge accounts for little of the −8.5 ps that the divider drive brought at slow, because the larger inverter also loads the cell's mb node.

## 4 Figures of the committed design

The table gives `signoff sim signoff/lapvane.toml pump --corner CORNER --samples 10` with attempt 1 (schematic, mismatch). At tt, sample 5 lost its operating point with KLU and the row was not measured. The bench now repeats such a run with the default solver, and a scratch rerun of that sample with the committed bench gave −8.30, −11.67 and −8.69 ps, which the tt figures include.

| Corner | Nominal, 0.25 / 0.55 / 0.85 V (ps) | Worst spur (dBc) | σ of 10 samples, 0.25 / 0.55 / 0.85 V (ps) | Worst point, mean ± 3σ (ps) |
|---|---|---|---|---|
| tt | −3.52 / −5.28 / −3.00 | −71.0 | 5.09 / 4.71 / 4.10 | −21.6 to 12.1 |
| slow | −10.35 / −8.69 / −0.48 | −67.9 | 6.25 / 6.10 / 5.48 | −35.9 to 18.9 |
| fast | +1.21 / −0.41 / −2.32 | −73.3 | 4.19 / 3.68 / 3.24 | −16.1 to 17.0 |

static_error and spur are met at every corner, and static_error_mismatch at tt and fast. `signoff sim signoff/lapvane.toml model --corner tt` and `--corner fast` on this design give 3.05 to 3.54 MHz and 59.1° at tt, and 3.15 to 4.34 MHz and 57.6° at fast.

## 5 Open

static_error_mismatch still misses at slow. Its spread is common to the three points, about 6 ps at each, of which the pfd alone gives about 3 ps. The next steps are a larger area along the pfd's input chains, flip-flops and output chains, with the input capacitance and the reset pulse held, and a stronger driver for div_clk in div23_tspc, whose 183 ps edge at slow is slower than the loop's other clocks. The −8.5 ps that the divider drive brought at slow was not traced to its cause, since a doubled modout inverter moved the points by only +0.4 to +1.4 ps.
