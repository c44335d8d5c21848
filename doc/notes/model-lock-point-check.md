# Model: the lock-point assertion fired in acquisition

The oscillator assertion first checked that vctrl stayed within 0.1 V of the table at every pump event. The power-up run at typical (model, nominal parameters and table) then counted 64 assertions, all while vctrl sat at the pump's 0.15 V compliance limit in the first microsecond of acquisition, and the logic bench's 3 ns reference jump counted 16 more before lock was declared lost. Both are correct loop behaviour, because the pump drives vctrl to a limit whenever the phase error is large, so the check judged the wrong thing.

The check now asks whether a locked loop sits where the table was measured. The harness samples vctrl at every reference edge while lock is claimed, and judges that sample one cycle later, once the detector has reported on the pulse around the edge, and only after four cycles in a row without a miss, by which time the proportional kick of a long pulse has decayed through R1 and C2. The band's table has no margin in this check. Both runs now end with model.assertions = 0, and a step run started at vctrl = 0.20 V, below the table, still counts assertions (tests/test_model_step.py).
