# clk_buf netlist had ibias before the outputs

The first netlist of clk_buf came out as `inp inn ibias outp outn vdd vss`, because the placement aid draws the input pins first and xschem takes the port order from the symbol. The oscillator bench would have driven the outputs as the bias pin.

The ibias pin was moved after outn in design/clk_buf.sym, so the order is now `inp inn outp outn ibias vdd vss`. `make netlist` shows it on the `.subckt` line of build/netlist/clk_buf.spice.
