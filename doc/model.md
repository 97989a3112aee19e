# Verilog-A model of the LNA

model/jarnic_lna.va models jarnic_core from RFIN to RFOUT as a small-signal two-port about its operating point, with a cubic term and input-referred noise. It is continuous-time only, so OpenVAF compiles it as it stands. The model bench (`model` in signoff/jarnic.toml, benches/model.py) fits it at each corner from short block runs of the core, compiles it into the run folder and runs it in the IP's surroundings beside the whole IP on transistors.

## Equations

With x = V(rfin), f the frequency and s = j 2 pi f:

| Part | Equation |
| --- | --- |
| Input | I(rfin) = gin_s x (j f / (gin_zero_hz + j f)) / (1 + j f / gin_pole_hz) + s cin_f x + s cfb_f (x - V(rfout)) + n |
| Drive | d = x + a3_over_a1 x^3 + en + zcor_ohm n |
| Roll-off | d' = d / ((1 + j f / pole_hz) (1 + j f / pole2_hz)) |
| Output | I(rfout) = gm_s d' + V(rfout) / rout_ohm + s cout_f V(rfout) + s cfb_f (V(rfout) - x) |

Here n is the input noise current (in_a2_hz) and en the uncorrelated noise voltage (en_v2_hz). Currents are those the model draws from each node, so a positive gm_s is an inverting stage, as the core is. The input conductance has a pole because it comes from the M1 and Rf feedback loop, whose gain rolls off in the band (it falls from 17.6 to 13.9 mS between 0.3 and 0.96 GHz at tt).

The voltage gain is never a parameter. In any surroundings it is -y21 / (y22 + Y_load) with the admittances above, so the bench compares it with the whole IP's .ac at 900 MHz as a check of the form.

## Parameters

| Parameter | Unit | From |
| --- | --- | --- |
| cfb_f | F | least squares of -Im(y12) / omega over 0.3 to 0.96 GHz |
| gin_s, gin_pole_hz, gin_zero_hz, cin_f | S, Hz, F | y11 less the feedback capacitance, complex least squares over the band; gin_zero_hz is the corner of Rf's coupling capacitor CF, 13 to 36 MHz on the redrawn core |
| gm_s, pole_hz, pole2_hz | S, Hz, Hz | abs(y21) plus the feedback capacitance, 1/abs(y21)^2 fitted as a + b f^2 + c f^4. Where c is not positive a single pole is fitted and pole2_hz is put at 1000 times the top of the band |
| rout_ohm, cout_f | ohm, F | y22 less the feedback capacitance, mean of the real part and least squares of the imaginary part |
| a3_over_a1 | 1/V^2 | two-tone of the core, (4/3) r / A^2 from the IM3 under the tones r and the RFIN tone amplitude A, scaled by the model's own transfers so that its IM3 at RFOUT matches (doc/failures/31-model-intercept-feedback.md) |
| en_v2_hz, in_a2_hz, zcor_ohm | V^2/Hz, A^2/Hz, ohm | .noise of the core at 900 MHz behind three sources, solved for the output noise with the model's own transfers (doc/failures/30-model-noise-correlation.md) |

The y parameters come from two .ac runs of the core with each port driven through 1 F, forward and reverse, so both ports see an AC short and the DC levels stay free. The admittance runs and the noise runs ground the detector's input, so they leave its load out. The core runs as the IP biases it: EN high, ENB low, SOUT and LG tied, and IDET into jarnic_det in its off state. Every fitted admittance must stay within 5 % of its record over the band, or the fit fails.

The cubic is taken only from a two-tone (900 and 910 MHz, -45 and -40 dBm from 50 ohm) whose IM3 slope is within 3 +/- 0.3, through the same routine as the twotone bench (jarnic/twotone.py). Its sign is that of the real part of the IM3 against the tones. The core's IM3 stands 56 to 165 degrees from its tones over the corners, so the core's distortion has memory and the sign is weakly defined. The intercept does not depend on it.

The noise runs use a 50 ohm source with the 100 pF block and 0.5 pF pad, RFIN shorted behind 1 F, and a 1 Gohm source. The 50 ohm run is one of the three the fit solves, so the model's noise figure agrees with the transistors' almost exactly and is a check of the equations, not a prediction.

## The bench

benches/model.py writes its own decks into the run folder, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the extracted core is simulated where the configuration has its layout. It runs ngspice in batch on one thread and:

1. runs the three block runs of the core (admittances, noise, two-tone),
2. fits the parameters (jarnic/model.py) and writes them as a .model card, model_params.spice,
3. compiles model/jarnic_lna.va with openvaf and runs it (pre_osdi) behind the 50 ohm source, 100 pF block and 0.5 pF pad, with 150 fF of mixer input and jarnic_det in its off state on RFOUT (the detector cell itself, not an estimate of its capacitance),
4. runs benches/ac.sp, benches/noise.sp and benches/twotone.sp of the whole IP as they stand, with their includes typed in.

Any ngspice error, a transient operating point, a failed fit or compile, or an IM3 slope outside 3 +/- 0.3 stops it with no figures.

| Figure | Meaning |
| --- | --- |
| gain_err_db | abs(model gain - transistor gain) at 900 MHz, gain as v(rfout)/v(rfin) |
| iip3_dbm | IIP3 of the model from its two-tone, -45 and -40 dBm per tone |
| iip3_err_db | abs(model IIP3 - whole IP's IIP3 from benches/twotone.sp) |
| model_gain_db, transistor_gain_db | the two gains at 900 MHz |
| transistor_iip3_dbm | the whole IP's IIP3 |
| im3_slope, core_im3_slope | IM3 slope of the model's and of the core's two-tone |
| nf_model_db, nf_transistor_db | noise figure at 900 MHz, source at 290 K, as benches/noise.sp defines it |

It also prints every parameter. One run takes about 90 s of CPU time at any corner, most of it in the two transistor two-tones.

## Results

Every figure below is from the model fitted on the extracted core and run beside the whole IP with the extracted core, in the `signoff run signoff/jarnic.toml` of the CI run of 9952df9 (its run folders spec/model/C, command.log). The same bench alone is `signoff sim signoff/jarnic.toml model --corner C --samples 0`, and an earlier run of it on the same core, outside CI, gave the same figures to the digits shown.

| Corner | Model gain | Transistor gain | gain_err_db | Model IIP3 | Transistor IIP3 | iip3_err_db | NF model | NF transistors |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 18.070 dB | 18.122 dB | 0.052 | -5.42 dBm | -5.42 dBm | 0.007 | 3.120 dB | 3.120 dB |
| ss_cold | 17.365 dB | 17.420 dB | 0.055 | -8.49 dBm | -8.46 dBm | 0.034 | 2.830 dB | 2.830 dB |
| ss_hot | 17.319 dB | 17.362 dB | 0.043 | -5.90 dBm | -5.89 dBm | 0.015 | 4.326 dB | 4.326 dB |
| ff_cold | 18.175 dB | 18.220 dB | 0.045 | -7.78 dBm | -7.79 dBm | 0.014 | 2.337 dB | 2.337 dB |
| ff_hot | 17.866 dB | 17.906 dB | 0.040 | -1.71 dBm | -1.75 dBm | 0.044 | 3.709 dB | 3.709 dB |
| ss_hot_rlow | 17.472 dB | 17.495 dB | 0.023 | -8.04 dBm | -8.04 dBm | 0.000 | 3.879 dB | 3.879 dB |

The specification's rows hold at every corner: the model's IIP3 is -8.49 dBm at worst (ss_cold) against -10 dBm, and its gain is within 0.055 dB of the transistors' against 0.5 dB. The IM3 slope of the model lies between 2.99 and 3.03 and that of the core between 2.96 and 3.03.

The model's gain reads about 0.05 dB under the transistors' at every corner. The largest share is the feedback capacitance and the input conductance, which the form fits over the whole band rather than at 900 MHz.

## Planted fault

tests/faults/rfout_sense_short.patch types RLQ, the upper leg of the RFOUT servo's sense divider, 1 um long in place of 10 um. RFOUT then sits near VREF and M2's cascode compresses on the two-tone peaks. The model reads -11.14 dBm at ss_cold (transistors -11.09 dBm), so spec:iip3 fails, while the gain stays at 16.9 dB. At tt it reads -8.94 dBm. doc/failures/32-model-fault-slip.md has the first slip tried, which the model rows did not catch.

The coupling zero came with the redrawn core. CF fell from 7.3 to 2.7 pF, so the feedback conductance rolls off near 20 to 35 MHz, and its tail reaches into the band: the input susceptance falls from 0.3 to 0.45 GHz before the capacitance takes over. Without the zero the fit missed the record by 5.4 % at tt and up to 9.2 % at ff_hot, and the model bench refused it. With it the model's gain at 900 MHz is within 0.06 dB of the transistors at every corner (`signoff sim signoff/jarnic.toml model --samples 0`, extracted core of commit 49d5312 with the new model). In the Verilog-A module a thousandth of the conductance stays at DC, so that RFIN keeps an operating point behind the block capacitor.
