# Error model

The Python error model in `model/` converts arrays of differential input samples the way the sequencer does, one decision at a time, with every error placed where it arises in the circuit. Its parameters come from the block simulations of `model/params.py` at the run's corner and mismatch sample, and the references, VCM and LSB come from `benches/levels.inc`. The `model` bench (`python3 model/bench.py`) prints SNDR, the DNL and INL extremes and the offset after calibration, and writes the spectrum and the DNL and INL arrays to `model.json` in the run folder. `--params FILE.json` runs the model on a saved parameter set instead of the simulations.

## Conversion

Stage 1 samples the input with the kT/C noise of each top plate (Ctot1 + Cp1 a side). Each of the five decisions compares the top plates with comp1's residual offset after the trim search, plus its noise, and then switches its group. A group k of the P side moves its top plate by (REF1/2)·Ck/(Ctot1 + Cp1), using that side's own units and Cp1, and the N side likewise. The residue goes through the amplifier as vod = (Vt − Vos)/β / (1 + 1/(A(vod)·β)), where each side's gain is (Ctot1 + Cp1)/Cf and 1/β is the harmonic mean of the two sides' gains, because the output common mode is held at VCM. A(vod) follows the large-signal gain table over the output swing. The settling error at the end of amplify and the amplifier's output noise are added next. Stage 2 takes the residue on its bottom plates, scaled by Ctot2/(Ctot2 + Cp2) along with its own DAC steps, adds its kT/C noise, and makes six decisions against comp2's offset and noise, the sixth without switching. DOUT = clamp(32·D1 + D2 − 16 − OFFSET, 0, 1023).

Calibration runs the sequencer's binary trim search (six steps, three votes each, a majority of ones clears the bit), then four offset conversions with the stage-1 DAC at mid-scale, VCM sampled on the top plates and the three P split units of CDAC2 at VREFP2. OFFSET is the sum of D2 − 32, plus 2, shifted right by 2.

The bootstrapped switch's harmonics 2 to 5, as simulated near 2.4 MHz, are added to the sampled signal of the sine test only. Their relative level is rescaled by (A/A_sim)^(k−1) when the test amplitude differs from the simulated one.

## Figures

| Figure | How it is obtained |
|---|---|
| `sndr_db` | 8192 samples at 5 MS/s, a prime number of cycles nearest to 2.4 MHz (3931 cycles, 2.3993 MHz), with the sampler harmonics that its deck simulates at 2.27 MHz, −1 dBFS, rectangular window, every bin but DC and the signal counted as noise and distortion |
| `dnl_lsb`, `inl_lsb` | noiseless transfer after a noiseless calibration. A grid of LSB/8 brackets the first input at which each code 1 to 1023 is reached, and 24 bisection steps on all codes at once refine it. DNL of codes 1 to 1022 and INL against the end-point line |
| `offset_lsb` | calibration with noise, then four conversions of a zero input, mean code less 511.5, as in the offset bench |

The first crossing keeps the transition levels defined where a large DAC error makes the transfer fold back. Comparator and amplifier noise are estimates from .noise, and the bench prints them under names that end in `_estimate`. Random draws come from `numpy.random.default_rng(seed)` with the mismatch sample's seed, so a run repeats exactly.

## Conventions the parameters must follow

The amplifier's gain error and offset are referred to β = Cf/(Ctot1 + Cp1), with Cp1 as measured on the top plate. The OTA's own input capacitance is not a parameter. In amplify it lowers the true feedback factor (the Motnull architecture gives about 0.23 against about 0.245 from the arrays alone), so an offset measured at the OTA's input gates would reach stage 2 about 6% larger than the model carries it. Parameters derived from the output (the offset as vod/(1/β) at zero residue, and A from the closed-loop error against 1/β) are consistent with the model. A comparator decides 1 when its input minus its offset is positive, and a positive trim step means that a higher trim code lowers comp1's offset.

## Not modelled

The model has no charge injection of the bootstrapped or calibration switches, no kickback of the comparators, no reference settling, no stage-1 DAC settling within a decision, and no conversion of the amplifier's output common-mode error into a differential one through CDAC2 side mismatch. Each would need a parameter of its own.

## Typical figures

`tests/cases/model_typical.json` is a synthetic set from the budgets of the Motnull architecture (Cp1 87 fF, A 2200 falling to 1900 at ±0.2 V, OTA offset 1 mV, comp1 offset 4 mV with a 1.8 mV trim step, comp2 offset 2 mV, comparator noise 0.4 and 0.8 mV, amplifier noise 2e-8 V² at the input, settling error FS2/1024 at the ends of the swing, sampler THD −70 dBc, one draw of MIM mismatch at 0.47 %·µm). It is not a simulation result.

| Figure | Value |
|---|---|
| SNDR | 59.31 dB |
| DNL | −0.139 to +0.010 LSB |
| INL | −0.106 to +0.109 LSB |
| Offset after calibration | −0.25 LSB (trim code 34, OFFSET −1) |
| Python CPU time of the bench | 0.65 to 0.78 s |
