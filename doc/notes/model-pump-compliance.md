# Model: long pulses drove vctrl through the rails

In the run of doc/notes/model-start-order.md a 7.9 ns DN pulse moved vctrl from 0.41 V to −1.42 V. The filter equations are right for an ideal current source, but Icp·R1 is 3.85 V, so any pulse of more than about 2 ns carries an ideal pump past a rail. Acquisition from vmid and a phase jump both give such pulses, and the rail assertion would then fail on a correct loop.

The model pump now stops delivering when vctrl comes within 0.15 V of the rail that it pushes towards. The filter predicts the time at which vctrl reaches that limit within the present interval (a scan over eight time constants, then the linear asymptote, then bisection), and starts a new interval of zero current there. The 0.15 V headroom is a model assumption, not a measurement of cp. In the power-up run at typical (model, nominal parameters and table) vctrl now stops at 0.150 V during acquisition and the run ends with model.assertions = 0.
