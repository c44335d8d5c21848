# bias: systematic offset of the two OTAs

In the first cut the tap (0.5507 V) reached Rref as 0.5473 V and vmid as 0.5544 V, about 0.6 % of error each at tt. The OTA mirror loads ran at a different source-gate voltage from the PMOS that each OTA drives, so the two sides of the load saw different drain voltages. The loads were sized to the current density of the driven device (Mi3 and Mi4 w=1u l=4u against Mr, later w=2u l=4u, and Mv3 and Mv4 w=4u l=2u against Mv10). A scratch operating point at tt then gave 0.5504 V across Rref and vmid = 0.5508 V, and benches/bias.sp by hand gives vmid_v = 0.551.
