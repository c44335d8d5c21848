* =============================================================================
* coil.spice    Pi model of the 1.2 nH differential tank coil
* =============================================================================

* The kit has no inductor model, so this hand-written pi model is kept outside
* every drawn cell. L1 is named so its current can be probed.

.subckt coil la lb vss

* series branch
R1   la   mid   3.02     ; Q of 10 at 4 GHz, omega L / 10
L1   mid  lb    1.2n     ; differential inductance

* substrate shunt at each end
Ca   la   sa    40f      ; half the oxide capacitance under the spiral
Ra   sa   vss   300      ; substrate spreading resistance
Cb   lb   sb    40f      ; half the oxide capacitance under the spiral
Rb   sb   vss   300      ; substrate spreading resistance

.ends coil
