# Loop at slow: the divider chain never started

The loop bench at the slow corner (ss, 1.14 V, 125 C) stopped in its first 64 ns start run with "shows no steady tank, reference or divided clock" (signoff sim signoff/lapvane.toml loop --corner tt,slow,fast). The tank ran at 4.0 GHz in band 2 with vctrl at 0.61 V, but its differential swing was only 0.46 V peak (about 0.23 V on each side, against 0.75 V peak at tt), and div_clk never left its low level.

The divider bench at slow had passed with 0.38 V on each side from a sine source, and the divider note records that div2_cml leaves its balanced state slowly at slow even then. With about 0.23 V on each side the noiseless latch pair is taken to stay balanced. This was not traced further in this run: no node of div2_cml was saved.

Not fixed yet, because the corners are the next step of the work. Either the core needs more swing at slow (tail current or a larger NMOS pair) or div2_cml needs more latch gain and a deliberate imbalance that survives the corner. The lock row stays in signoff/pending with this reason.
