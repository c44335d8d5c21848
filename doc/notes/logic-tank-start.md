# Logic: the search counted before the tank ran

The first lapvane_ctrl ended the bias start after a fixed 128 reference cycles (1.02 µs at 125 MHz) and began the search at once. A tank that starts later is counted as dead. In the model with the tank starting 2 µs after bias_en and a 3.92 GHz target, code 8 counted too few edges and was rejected, the search ended on code 7, and the loop ended in cal_fail with no lock (model, nominal parameters with start_s = 2 µs, `build/model/Vmodel_top +mode=powerup`). The nominal start of 1 µs passed only because it fell inside the fixed wait.

The bias start now ends only when div_clk has given at least 16 edges in the last 32 reference cycles of the wait, so a slow start delays the search instead of corrupting it. The check repeats every 32 cycles, and after 32 failed checks (about 9.2 µs in all) the sequencer sets cal_fail with vctrl held at vmid. With the change the same run locks on code 9 after 12.65 µs. The logic bench keeps both cases: the 2 µs start at 3.92 GHz must lock on the right code, and a tank that never starts must end in cal_fail without a search.
