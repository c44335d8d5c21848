# Pump UP and DN matched by a replica branch

The UP source was a fixed 1:10 mirror of a 50 uA PMOS reference, trimmed to 119 of 120 fingers. At slow and vctrl 0.25 V the DN sink left saturation and fell 4.3 % below UP, and the trim only moved that error across the window (doc/notes/pump-dn-headroom-slow.md).

A fixed mirror cannot follow the DN sink's loss of headroom, because the UP source does not see the voltage that the DN sink sees.

A replica branch, one tenth of the UP source, the DN sink, their cascodes and their switches, now sits at the idle-arm voltage, which cp_opamp holds at vctrl. An amplifier with complementary input pairs (2.5 and 3 uA tails) compares the replica node with the idle arm and steers up to about 5 % of the 50 uA reference current into or out of the UP reference diode, so the UP current follows the DN current over the window. A 2 pF capacitor on the replica node sets the dominant pole of this loop near 4 MHz, well below the pole of the UP gate node. The cascode biases now come from icp alone, so the loop has no state with both currents off. The finger trim is gone.

The table below gives the UP excess over DN from `make cp-bench` (benches/cp.sp, schematic, recorded in doc/records/cp.txt).

| Corner | 0.25 V | 0.85 V | Worst over the window |
|---|---|---|---|
| tt | +0.75 % | −0.02 % | 0.75 % |
| slow | +1.80 % | −0.65 % | 1.80 % |
| fast | +0.55 % | −0.02 % | 0.55 % |

The replica branch was later doubled to one fifth of the main mirrors, which cuts its current mismatch against them (doc/notes/pump-mismatch-slow.md).
