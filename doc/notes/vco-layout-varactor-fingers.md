# vco_core layout: varactor fingers of group 2

XVA2 and XVB2 are 4.5 um wide with 5 fingers, so each finger is 0.9 um. The first layout drew 1 um fingers for every group, and LVS reported XVA2 and XVB2 as W=10 against W=9 (two devices of m=2 in parallel).

The table of the varactor groups now gives each group's total width and finger count, which the rfnmos PCell divides as the schematic does, and `signoff extract signoff/vco_core.toml` matches.
