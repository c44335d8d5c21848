# Model: the divider fired at time zero

The first step-mode run of the real-number model (band 7, vctrl 0.41 V, reference 100 ps ahead of the first divided edge, nominal parameters) read a first paired error of 431.8 ps instead of 100 ps, and every later error grew by 52.7 ps a cycle while vctrl fell to −1.4 V within 8 ns.

Two start-up faults caused it. The divider reacted to the oscillator's crossing toggle being written to its initial value at time zero, so div_clk rose at 0 s, DN turned on and the next target moved a full division ahead. The harness also set the filter and divider state in the same time step as the blocks' own initial blocks, whose order is not defined, so a block could overwrite the preset.

The oscillator now counts crossings in an integer that only grows, and the divider acts only when the count differs from the last one it saw. The harness waits 1 fs before it reads its files and presets the blocks. After the change the same run gives 99.94 ps at cycle 1 and 91.84 ps at cycle 2 (model, `build/model/Vmodel_top +mode=step`, tests/test_model_step.py).
