# cp: pump took over 70 ns to wake on cp_en

In the first closed transistor loop at tt the error fell from 100 ps to -90 ps in a straight line over 40 cycles, so the loop never corrected. A rerun of its first 130 ns with the pump's inner nodes saved showed why: cp_en collapsed both current mirrors, and on enable the 50 uA reference had to charge about 5 pF of mirror gates. gn was still rising at 0.72 V and gp sat at 1.05 V 70 ns after the enable, so the pump delivered almost no charge during the start of the run.

The mirrors are now always biased. en and hold gate the four switch drivers instead (NAND into the vctrl UP and idle DN switches, NOR into the idle UP and vctrl DN switches), which steers both currents into the idle arm while disabled. A scratch run of ref_buf, pfd, bias, cp and cp_opamp with vctrl held at 0.565 V and en raised at 20 ns gave 52.8 fC in the first cycle after the enable and 54.0 fC in the third, for a 100 ps lead.
