# pfd: reset pulse left near 160 ps

The reset pulse of the pfd (UP and DN both high with ref and fb aligned) was 167 ps at tt, 232 ps at slow and 121 ps at fast. Every current mismatch of the pump acts over this pulse, so a pulse near 100 ps was wanted.

A hand run at tt with the inner nodes measured showed five stages of about 21 to 36 ps each between the falling evaluation node and the end of UP: the up_rst buffer, the reset NAND, the reset inverter, the precharge of up_pre and the recharge of up_eval. Widening them (up_rst and dn_rst buffers to 2/1 um, NAND stacks to 4 um, reset inverter to 6/3 um, M3 and M22 to 3 um, M4 and M23 to 5 um) gave 136 ps at tt, 190 ps at slow and 99 ps at fast in `benches/pfd.sp`, with the transfer, skew and phase check unchanged.

The shorter pulse was taken out again, because the pump does not reach its full current within it at the top of the window. In a charge run at tt and vctrl 0.85 V (sample settings, no mismatch) the charge rose by 25.1 fC between fb offsets of −12.2 and +13.1 ps, twice the 0.5 fC/ps of a full current pulse, and the static error moved from −2.3 ps with the 167 ps pulse to −7.9 ps. The UP source's cascode is close to triode at 0.85 V, so its drain node takes longer to settle when a switch turns on. A shorter pulse needs a faster UP branch first.

Runs: `python3 benches/handrun.py benches/pfd.sp tt slow fast` with each pfd, a scratch copy of it with the inner node crossings measured, and scratch charge runs of the pump bench deck at tt and 0.85 V with the new and the old pfd.

The later doubling of the pfd's widths for mismatch (doc/notes/pfd-mismatch-skew.md) kept the stage ratios, and the pulse is now 158 and 160 ps at tt, 220 and 222 ps at slow and 115 and 117 ps at fast (`make pfd-bench`, schematic, recorded in doc/records/pfd.txt).
