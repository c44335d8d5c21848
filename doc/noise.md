# Jitter estimate

## 1 Design

The noise bench (`benches/noise.py`, bench "noise" of `signoff/lapvane.toml`) estimates the rms jitter of the locked loop from 10 kHz to 40 MHz at tt. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise. No noiseless transient is read as random jitter.

The bench first measures the lock point on the blocks at the corner, as the model bench does, with vco_core taken from its extracted layout and every other block from its schematic: the pump's UP and DN currents, the oscillator table of every band on the bias leaf, the filter's R1, C1 and C2 from its admittance, and the load on vctrl from a step on the running tank. The bench judges the band that the loop bench locks in: it repeats the loop bench's own search (`loop.find_band`, two 6 ns runs of the oscillator side at vctrl = 0.55 V), takes the lock point in that band from the oscillator table, and moves to the neighbouring band when that point lies outside the loop bench's margin (0.30 to 0.80 V), as the loop bench does. At tt that is band 6 at 0.5488 V. The loop bench's 40-cycle transistor run settles band 6 at 0.5721 V on its own short runs (loop bench of `signoff run signoff/lapvane.toml` at tt, extracted vco_core). Two bands can lie within the counting error of the band search, and the loop then locks in either, so `make noise-bands` (`NOISE_BANDS=every`) judges every band that the search can end on and records the worst in `doc/records/noise-bands.txt`. At tt on the extracted core band 6 is the only such band.

At each lock point the sources below hand over one-sided spectra, which `model/budget.py` shapes with the loop's transfer functions and integrates.

## 2 Sources

Every source is measured at the lock point. The table gives the method and the figures of band 6 at 0.5488 V, the loop bench's lock point, from `make noise` (`signoff sim signoff/lapvane.toml noise --corner tt`) with the extracted layout of vco_core. At this point Kvco is 170.2 MHz/V, the pump delivers 502.5 µA (UP) and 502.4 µA (DN), and the filter reads R1 = 7.917 kΩ, C1 = 31.18 pF and C2 = 1.738 pF with the 0.780 pF of load on vctrl.

| Source | Group | Method | rms (fs) | Variance (%) |
|---|---|---|---|---|
| reference source | reference and ref_buf | ref_buf's first stage with a noisy and a noiseless 50 Ω, the difference | 5.5 | 0.0 |
| ref_buf | reference and ref_buf | each stage at its switching point, as below | 44.5 | 1.5 |
| pfd | pfd, cp and cp_opamp | eight stages from ref to up and from fb to dn | 86.6 | 5.8 |
| cp | pfd, cp and cp_opamp | output current into the held vctrl with UP and DN on, over the 160 ps in which both conduct | 118.6 | 10.8 |
| cp_opamp | pfd, cp and cp_opamp | idle-arm noise against vctrl times the 189.5 fF of switched nodes that follow it | 35.8 | 1.0 |
| bias through the pump | bias | leaf-fed pump less a pump fed by a noiseless copy of the leaf's currents | 25.8 | 0.5 |
| div2_cml | divider | stage at its switching point, and its clock gates' bias noise over the clock slope | 17.7 | 0.2 |
| cml2cmos | divider | four stages, and the bias noise of its first gate over the gate's slope | 91.8 | 6.5 |
| retiming cell | divider | div23_tspc cell 1 from clk1 to modout (div_clk) | 94.2 | 6.8 |
| R1 | loop_filter R1 | 4kTR1 through the division C1/(C1+C2) and its pole | 55.8 | 2.4 |
| tank | vco_core and coil | ISF from 25 kicks of 5 fC into la, lb and the tail, times the white current at 8 points of the cycle | 58.7 | 2.6 |
| bias through the tail | bias | .noise of the held tail current, leaf share, times the pushing (−42.9 MHz/mA) | 140.8 | 15.2 |
| tail mirror | vco_core and coil | the same, the core's own mirror (MB0, MT, RF) | 245.0 | 46.1 |
| varactor gate bias | vco_core and coil | .noise of the varactor gates' bias network, each group weighted by its gate sensitivity | 25.3 | 0.5 |

The edges of the detector, divider and pump integrate their noise current over a window. For each stage a noiseless transient of the real edge gives the output's crossing, its 20 to 80 % window and the current at the crossing. A .noise at an operating point where every net of the stage's own copy is forced to its value at that instant, with the output held and its current read through an H source, gives the current's spectrum. The white part gives each edge an independent error of variance S·Δt/(2I²), which the detector samples once a reference cycle. The excess above white moves every edge alike and keeps its shape, scaled by (Δt/I)². Stages add in power. The divider is driven by a sine matched to the running tank's common mode and swing (0.700 V and 0.914 V differential peak) through 150 Ω a side, so the tank's own noise stays in the oscillator's share.

The tank source follows the impulse sensitivity function method (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators"). One transient of the settled core at 200 steps a cycle takes 25 kicks, five cycles apart, at eight phases, against a reference run without them. The phase step of each kick is read from the zero crossings just before the next. A kick of −2 times the charge reads 1.048 of the first, and the amplitude falls to 1/e in 0.53 ns (median). At the same eight points a .noise holds la, lb and the tail at their values, and an H source sums the three held currents weighted by their ISFs. The white level is read at the carrier (4 GHz), because at offset frequencies the coil shorts la to lb and the varactor coupling capacitors are open. The tail's ISF enters without its mean, whose share the pushing sources carry.

## 3 Loop shaping

The open-loop gain is G(s) = Icp/(2π)·Z(s)·2πKvco/s/N·exp(−sT/2), with the detector's half-period sampling delay. The transfer functions from each source to the output follow "Design of an 800 MHz Clock Generator for High-Speed Delta-Sigma ADC" (IIT Madras, 2020), section 1.3.1, whose chapter 5 budgets its noise by source in the same way. `budget.loop_gain` builds the rational part with the control package. Each kind of source reaches the output phase as follows.

| Kind | Output phase noise |
|---|---|
| timing of the detector's edges, s²/Hz | (2π f_out)²·S·\|G/(1+G)\|² |
| free-running phase of the oscillator, rad²/Hz | S·\|1/(1+G)\|² |
| voltage at the varactors, V²/Hz | S·(Kvco/f)²·\|1/(1+G)\|² |

The jitter is the square root of the integral from 10 kHz to 40 MHz, divided by 2π f_out. L(f) is half the one-sided phase density.

## 4 Results

The figures below come from `make noise` at tt with the extracted layout of vco_core. `make noise-bands` found band 6 to be the only band that the search can end on, judged the same lock point and printed the same 0.3608 ps. They are estimates from simulated sensitivities and device noise.

| Figure | Band 6, 0.5488 V |
|---|---|
| Loop bandwidth and phase margin | 3.152 MHz, 59.4° |
| rms jitter, 10 kHz to 40 MHz (ps) | 0.3608 |
| Free-running oscillator at 1 MHz and 10 MHz (dBc/Hz) | −103.1, −125.0 |
| Locked at 100 kHz (dBc/Hz) | −111.1 |

The jitter meets the limit of 1.5 ps with 1.14 ps of margin and the stretch goal of 1.2 ps with 0.84 ps. With the 12.198 mW of the power row (loop bench of `signoff run signoff/lapvane.toml` at tt, extracted vco_core), `model/budget.py` gives a jitter-power figure of merit of −238.0 dB. `doc/phase_noise_tt.png` shows the output phase noise by group and the free-running oscillator.

The oscillator's own tail mirror dominates, with 46 % of the variance. Its flicker reaches the frequency through the pushing, so the free-running noise at 1 MHz (−104.6 dBc/Hz of the mirror alone) lies 13.5 dB above the tank's own −118.1 dBc/Hz, and the loop removes it only below its bandwidth. A longer or wider mirror in vco_core would lower it, which the jitter row does not need.

## 5 Limits of the estimate

The following paths are not carried, and each is believed small.

- Flicker of the cross-coupled pair through the ISF's mean. The mean is 0.11 (la) and 0.19 (lb) of the rms.
- After a kick the core's bias nodes move the phase for about 20 ns more. The ISF holds the part read five cycles after the kick, which overstates the tank source by about 20 % below some 25 MHz.
- The pushing is the settled value at every frequency. Above about 27 MHz, the corner of its 5.8 ns settling, the early ratio (about −36 MHz/mA) applies, so the tail sources are about 1.5 dB high there.
- The AC-coupled nodes of the core sit at their mean bias, not at their value at each point of the cycle. The bank switches' bias resistors are not measured.
- The B side of cml2cmos, the pfd's upb and dnb branches, the end of the reset pulse (which cancels for matched currents) and non-quasi-static effects. The excess noise of the edges between 62.5 MHz and a few GHz is not folded.
- Correlation between the bias leaf's share in the pump and in the tail. The two pass the loop with opposite shapes and are added in power.

## 6 Running it

`make noise` runs the bench at tt and redraws `doc/phase_noise_tt.png`. The bench writes `noise_sources.json` (the lock point and every source's open-loop spectrum) and `noise_spectra.txt` (the output phase noise by source) of the lock point (the worst one with `NOISE_BANDS=every`) into its run folder. `build/venv/bin/python model/budget.py noise_sources.json --power-mw P` prints the budget again with the figure of merit at P mW. The bench prints its ngspice CPU as `noise_cpu_s`. In `make noise` it took 305.1 s at tt for the loop bench's lock point (search 10 s, oscillator table 75 s, vctrl load 17 s, edges 33 s, tail 27 s, tank 142 s, pump and filter 1 s), while five other single-thread benches ran beside it on the eight-core machine. `make noise-bands`, run at the same time, skips the search and took 284.2 s for its one lock point.
