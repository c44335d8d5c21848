# vco_core draws more than its tail mirror sets

After the tail mirror was doubled, the core draws 2.33 mA at tt, 2.39 mA at slow and 2.45 mA at fast in band 7 at vctrl 0.55 V (make divider-bench, doc/records/divider.txt, schematic), where the mirror sets 40 times the bias leaf's 49.9, 58.6 and 45.2 uA, that is 2.00, 2.34 and 1.81 mA, plus 20 uA for the varactor bias divider. The core's power at tt is therefore 2.8 mW against the 2.4 mW of the budget.

Part of the excess is ripple at twice the tank frequency on the tail gate. The 160 tail units couple the tail node into tgate through their gate-drain capacitance, and the square law turns that ripple into added mean current. A 30 ns hand run at tt in band 7 with the tgate capacitor CF four times larger (scratch deck, schematic) drew 2.21 mA against 2.30 mA with the drawn CF. The rest was not traced in this run.

Not fixed yet. A larger CF, a cascode on the tail or a lower mirror ratio with a trimmed swing are the candidates, and each must be checked against the osc rows and the tail headroom at slow.
