# pfd: skew spread under mismatch

With the replica pump and the enlarged cp_opamp, the pump bench still missed static_error_mismatch. Its ten samples gave mean and three sigma of −25.2 to 21.1 ps at tt, −35.2 to 32.2 ps at slow and −24.4 to 20.8 ps at fast (`signoff sim signoff/lapvane.toml pump --corner tt,slow,fast -j 2`, schematic). The three points of a sample moved together, which points at a block common to all of them.

The detector's devices were close to minimum size. With ref and fb aligned, ten mismatch samples of the detector alone at tt gave a sigma of 4.55 ps on the skew between the rising UP and DN edges and 3.79 ps on the difference of their widths. The pump's UP excess over DN had a sigma of 0.8 % (1.3 ps over the 167 ps reset pulse), and cp_opamp's offset a sigma of about 1.1 mV inside the window.

Every device along the signal and reset paths of the pfd (the flip-flops, their output chains, the reset gate and the input buffers, 60 devices) was doubled in width, and the weak keepers and the phase check were left as they were. At tt the skew sigma fell to 2.85 ps and the width-difference sigma to 2.29 ps. The reset pulse is 158 and 160 ps, the skew 1.1 ps and the input capacitance 17.0 fF (from 8.5 fF), and the phase check still flags 700 ps of either sign.

Runs: a scratch copy of benches/pfd.sp with the aligned case only, through `python3 benches/handrun.py --samples 10` at tt with each pfd, `make cp-bench` and `make opamp-bench` with `--samples 10`, and `python3 benches/handrun.py benches/pfd.sp tt` with the wider pfd.

The pump bench with the wider pfd (same command, schematic) gives the figures below for the worst point of each sample, and the nominal static errors stay within ±5 ps except at slow and 0.85 V.

| Corner | Nominal at 0.25 / 0.55 / 0.85 V (ps) | Mean ± 3σ of the worst point, 10 samples (ps) | Before the change (ps) |
|---|---|---|---|
| tt | +0.89 / −1.14 / +1.10 | −21.8 to 18.3 | −25.2 to 21.1 |
| slow | −2.04 / −0.60 / +7.81 | −33.8 to 37.7 | −35.2 to 32.2 |
| fast | +3.12 / +1.33 / −0.55 | −16.8 to 17.6 | −24.4 to 20.8 |

static_error_mismatch is met at tt and fast and still missed at slow. There the 0.85 V point sits near +7 ps and the other two near −3 ps, so the worst point changes sign from sample to sample and its sigma (11.9 ps) is well above that of any single point (8.2, 6.6 and 6.1 ps). The cause of the +7.8 ps at slow and 0.85 V, which was +3.0 ps with the narrower pfd, has not been found.
