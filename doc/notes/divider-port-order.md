# div2_cml netlist had ibias before the outputs

The first netlist of div2_cml came out as `inp inn ibias outp outn vdd vss`, because the placement aid draws the input pins first and xschem takes the port order from the symbol.

The ibias pin was moved after outn in design/div2_cml.sym. `make netlist` now gives `inp inn outp outn ibias vdd vss` on the `.subckt` line of build/netlist/div2_cml.spice.
