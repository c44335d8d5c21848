# Pump bench: fb from the divider cell fired one clock early

The pump bench now drives fb from cml2cmos and a div23_tspc cell with its top-level loads. In the first trial every fb edge came about 300 ps ahead of its planned place, so the charge kept one sign over the sweep and the bench stopped.

The cause was the modin window. cml2cmos adds about 0.27 ns, so the planned clock edge reached the cell after modin had fallen, and the edge before it fired instead.

modin is now high from 50 ps before to 500 ps after the planned clock crossing at the source, and the clock keeps an even count of periods ahead of the first planned edge, so the divide-by-2 started by `.ic v(xdiv1.q)=0` is in the right phase on every planned edge. The source-to-fb delay is 350 ps, and the measured offsets at the pins span -60 to +39 ps at tt.

Run: charge run of benches/pump.py at tt, vctrl 0.55 V (scratch folder).

The drive was then taken out of the pump bench again. At slow fb never rose: cml2cmos misses the first 2 GHz clock edge after the operating point, which puts the divide-by-2 in the other phase, so no modin window met a qualifying edge (scratch rerun of charge_0.25 at slow with clk1, modin and clk2 saved). At fast the zero lay beyond the offsets, because the source-to-fb delay was set at tt. Each 8 ns cycle also cost about 21 s of CPU against about 8 s with a driven fb, which put the bench far over the CI budget. The bench drives fb again with a 75 ps ramp through 50 ohm, now with the loop's 10 fF wire and 5 fF logic load on both ref and fb, and the buffered pfd inputs stay. A divider drive that calibrates its phase and delay at each corner is still to come.
