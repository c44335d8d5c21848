# osc bench printed stray figures and lost its supply value

The first signoff run of benches/osc.sp printed no figures. The supply voltage was read with let after the operating point, so the vector belonged to the op plot and was not visible in the later transient plots, and every band bit was left unset. All working vectors are now made while the constants plot is current, and each run ends with destroy all, so they persist.

The second run printed t_first and t_last as figures, because the control meas command echoes its result as `name = value`. The meas output now goes to /dev/null. The third run (signoff sim signoff/lapvane.toml osc --corner tt) prints only the six figures.
