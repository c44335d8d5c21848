* =============================================================================
* wires.spice    Wire capacitors for the model bench's netlist reader
* =============================================================================
.subckt wires vctrl la bad VSS
cw_vctrl    vctrl   VSS 10f    ; given in femtofarads
cw_la       la      VSS 0.006p ; the same unit written in picofarads
cw_bad      bad     VSS {cwire}
.ends wires
