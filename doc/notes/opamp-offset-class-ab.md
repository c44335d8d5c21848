# cp_opamp: offset of 3 mV and an output that could not source

The first cp_opamp had a 5/1 um NMOS pair, a 10/1 um PMOS pair, 10/1 um mirror devices and 40/1 um folding sources, which gave 2.6 to 3.4 mV of offset sigma. Its output stage was an NMOS common source with an 80 uA PMOS load, so the idle arm fell at about 0.5 V/ns whenever UP was switched to vctrl while DN still drew from the idle arm.

Offset is set by the areas of the pair, the mirror and the folding sources, and a fixed load can source no more than its own current.

The devices were enlarged: both pairs to 10/2 um (NMOS) and 20/2 um (PMOS), the NMOS mirror to 40/2 um and the folding sources and PMOS tail to 80/2 um, with the PMOS bias diode at L = 2 um to match. The output is now class AB. The folded cascode drives the gates of a 60/0.5 um PMOS and a 20/0.5 um NMOS output device through a floating pair (MPAB, MNAB), whose gates are biased by two-transistor stacks at 10 uA, so about 100 uA flows in the output at rest and either device can drive well beyond 0.6 mA. Each output gate has its own 0.66 pF Miller capacitor with a 2 kohm zero resistor.

The table below gives the offset (idle minus vctrl) as mean and sigma over ten mismatch samples from `make opamp-bench` (benches/opamp.sp, schematic, seeds 1 to 10, recorded in doc/records/opamp.txt).

| Corner | 0.25 V (mV) | 0.55 V (mV) | 0.85 V (mV) |
|---|---|---|---|
| tt | 2.55 ± 3.36 | 1.03 ± 1.01 | 1.16 ± 1.05 |
| slow | 1.66 ± 2.30 | 1.56 ± 0.90 | 2.39 ± 1.08 |
| fast | 3.94 ± 4.20 | 1.25 ± 1.21 | 1.11 ± 0.97 |

Inside the window the sigma is now about 1 mV. At 0.25 V it stays at 2.3 to 4.2 mV, and the PMOS pair's growth from 10/1 to 20/2 um did not change it (3.47 against 3.36 mV at tt), so another device sets it there, most likely the NMOS side whose pair is cut off at that voltage. The nominal follow error grew from 2.2, 0.8 and 2.8 mV to 2.9, 3.1 and 4.2 mV at tt, slow and fast, within the plan's 10 mV.

A scratch follower step of 20 mV into 0.65 pF settles without overshoot at every corner, as before. A 0.5 mA pulse of 150 ps into the idle arm (0.65 pF) at slow dips it by 102 mV against 118 mV with the old output stage. The buffer draws 278 uA at slow in that run, against 271 uA before. The larger pairs load vctrl. An AC run at 125 MHz of the current into the buffer's input, with the quiescent pump on the idle arm at tt, gives 299, 366 and 282 fF at 0.25, 0.55 and 0.85 V, against 77, 94 and 76 fF with the old buffer. This takes about 0.27 pF out of the 1.6 pF of C2, the same load that once led to shorter pairs (doc/notes/pump-buffer-input-capacitance.md). The PMOS pair's growth to 20/2 um bought no offset and can be undone, which should remove about half of the added load. The loop's bandwidth and phase margin with this load have not been checked.
