# vco_core layout: a floating gate half in each pair

In the first LVS match of the drawn core, the layout held one sg13_lv_nmos and one sg13_lv_pmos more than the schematic, each with its gate on an unnamed net. The lb strap of each pair row spanned only the drains of the inner B halves, so the Metal3 stub from the gate of the west A half, which belongs on lb, landed on nothing.

Both the la and the lb strap now run out to the outermost gate stub of their row, and `signoff extract signoff/vco_core.toml` matches the schematic.
