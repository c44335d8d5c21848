# vco_core nets that the benches name

The benches start and read some internal nets of vco_core by their schematic names. An extraction names every unlabelled net on its own, and ngspice only warns on a `.ic` of a node that is not there, while a source placed on one makes a floating net of its own. The drawn vco_core must therefore carry a label with exactly the schematic name on each net below, in its top cell. The list was taken from the benches as committed on this branch. A change to the benches (a filtered tail reference in the bias leaf, a settled start of the osc bench) can add nets to it.

## 1. vco_core

The following internal nets of vco_core are forced or read. The ports of vco_core are named by the net outside the instance and need no label of their own beyond the pins.

| Net | Function | Bench | Use |
|---|---|---|---|
| tail | source node of the cross-coupled NMOS pair | benches/loop.py | `.ic` start value, read for the settled start |
| tail | | benches/model.py | held at its start value by Bstarttail during the operating point, read for the running state |
| tail | | benches/core_settle.sp, benches/divider.sp | mean tail voltage (`meas ... v(xvco.tail)`) |
| tgate | gate of the tail mirror, after its filter resistor | benches/loop.py | `.ic` start value, read for the settled start |
| ga1, gb1, ga2, gb2, ga3, gb3 | varactor gates behind the coupling capacitors | benches/loop.py | `.ic` start value, read for the settled start |
| s0a, s0b, s1a, s1b, s2a, s2b, s3a, s3b | bank capacitor nodes at the switches | benches/loop.py | `.ic` start value, read for the settled start |

## 2. Other leaf cells

The following internal nets of the other leaf cells are forced or read as well, and need the same labels when those cells are drawn. The coil stays a SPICE model, so its mid node (read by benches/loop.py and benches/model.py) needs none.

| Cell | Nets | Bench |
|---|---|---|
| loop_filter | r1, r2, r3 | benches/loop.py |
| loop_filter | r3 | benches/pump.py (ripple runs) |
| cml2cmos | seconda, secondb, thirda, thirdb | benches/pump.py |
| div23_tspc | q, firstq, secondq, mb, firstm, secondm | benches/pump.py |
| div23_tspc | q | benches/divider.sp, benches/divider_start.sp |

benches/osc.sp (also the core bench of signoff/vco_core.toml) starts xvco.tail and the six varactor gates of vco_core in its operating point. benches/buffer.sp forces and reads only nets of its own top level.

## 3. How a missing net fails a bench

Every run through `kit.run` or `kit.batch` (the command benches and the decks of benches/handrun.py) is checked against its netlist before ngspice starts. The check follows the deck's instances through the included netlists and fails on a node that names a port, an unknown instance or a net that the cell does not hold, whether it appears in `.ic`, `.nodeset`, `.save`, `.meas`, a source's terminals or a `v()` of the control section. The run also fails on ngspice's own lines for a missing node or vector (`IC on non-existent node`, `Nodeset on non-existent node`, `no such vector`, `is not available or has zero length`, `can't parse`). benches/loop.py checks the nodes of all its core runs before its first run. benches/osc.sp and benches/buffer.sp, which signoff runs itself, look every forced or read node up as a vector and quit with status 1 when one is missing.

tests/test_nodes.py renames each vco_core net of section 1 in turn in a copy of build/netlist/vco_core.spice, and the check then fails on exactly that net. The same check passes on the real netlist and on every deck in benches/ at tt.

## 4. The drawn core

layout/vco_core.py labels every net of section 1 on metal in the top cell, under exactly its schematic name, beside the ten ports. The benches simulate the merged extraction (build/extracted/vco_core_merged.spice), whose internal nets keep these names. The layout also labels vbm, vbl and b0n to b3n, so every net of the schematic keeps its name there, and only the 19 nets that the schematic lacks (resistor bodies and wiring islands) carry Magic's own names. tests/test_nodes.py still checks a hand-made flat core whose unlabelled nets are renamed, because that is what a dropped label would give. tests/test_nodes.py runs the node check of every deck in benches/ on the real extraction, through benches/handrun.py, which takes vco_core from that netlist.
