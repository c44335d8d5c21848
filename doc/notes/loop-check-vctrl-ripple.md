# Check run: vctrl read through the varactor ripple

The slow check run on the extracted core failed its correction test: vctrl rose −0.057 mV a cycle faster after the 20 ps shift, while the error was pulled back by 8.6 ps. vctrl was sampled at one instant 1 ns before each reference edge. It carries the varactors' ripple at twice the tank frequency (about 12 mV between the sample and its mean at slow), and the sampling instant moves 20 ps with the shifted edge, which is a quarter of the ripple period, so the sample before the shift jumped by 3.4 mV and the slopes before and after it read the same.

The check now reads vctrl as its mean over the eight whole tank cycles that end 1 ns before each edge (`measure.cycle_mean`). On the same slow run the slopes before the shift average 0.002 mV a cycle and those after it 1.44 mV (`signoff sim signoff/lapvane.toml loop --corner slow`, extracted core: check_vctrl_rise_mv = 1.4398, model_error_pct 7.97). The limit of 0.05 mV is unchanged. tests/test_loop_two_runs.py writes a check run with the ripple on vctrl, and a falling vctrl still fails.
