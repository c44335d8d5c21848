# Pump bench: fb from the divider cell fired one clock early

The pump bench now drives fb from cml2cmos and a div23_tspc cell with its top-level loads. In the first trial every fb edge came about 300 ps ahead of its planned place, so the charge kept one sign over the sweep and the bench stopped.

The cause was the modin window. cml2cmos adds about 0.27 ns, so the planned clock edge reached the cell after modin had fallen, and the edge before it fired instead.

modin is now high from 50 ps before to 500 ps after the planned clock crossing at the source, and the clock keeps an even count of periods ahead of the first planned edge, so the divide-by-2 started by `.ic v(xdiv1.q)=0` is in the right phase on every planned edge. The source-to-fb delay is 350 ps, and the measured offsets at the pins span -60 to +39 ps at tt.

Run: charge run of benches/pump.py at tt, vctrl 0.55 V (scratch folder).
