# div2_cml swing fell below 300 mV with the converter load

With 400 uA tails (mirror m=8) the single-ended swing of div2_cml into cml2cmos was 0.31 V at tt and 0.27 V at the fast corner with the 45 uA that the bias leaf gives there. The data pairs do not fully steer the current with a 0.3 V input at 4 GHz, so the swing stays below I*R.

The tail mirrors were raised to m=10 (500 uA each). The hand run of div2_cml with cml2cmos as its load, at the bias leaf's own currents (50, 58.6 and 45.2 uA), gives 0.38 V at tt, 0.38 V at slow and 0.34 V at fast.
