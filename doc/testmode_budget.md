# Test-mode error budget

In test mode the tester reads the gain as G = sqrt(dV / k) / A. Here dV is the change of DUM minus DET on TEST between RF off and RF on, A = sqrt(2 P Rs) is the pin amplitude of a matched source at the available power P, and k is the detector constant. The testmode row holds G within 2 dB of the .ac gain from RFIN to RFOUT at 900 MHz, at tt, ss_cold and ff_hot, 27 C, at -40 and -30 dBm.

Every assumption in that formula costs some error. We split the error, in dB and signed as test-mode gain over .ac gain, into factors that multiply back to it exactly:

| Term | Definition | What moves it |
| --- | --- | --- |
| (a) detector | 10 log(k_run / k), where k_run = dV at the detector over the RFOUT amplitude squared, at -40 dBm | R_D times beta of the detector, IDET |
| (b) pin | 20 log(A_pin / A), with A_pin the tone at RFIN in the transient | the input match, the DC block |
| (c) match | 20 log abs(1 + Gamma) at 900 MHz from .ac, pad included | Rin, which moves with the bias |
| (d) square law | 10 log(k_run at -30 dBm / k_run at -40 dBm), zero at -40 dBm | the detector's overdrive |
| (e) bus | 10 log(dV on TEST / dV at the detector), the same four readings | bus resistance and settling into the tester |
| (f) LNA gain | RFOUT over RFIN in the transient, less the .ac gain | the detector's load on RFOUT, compression |

The match (c) is the small-signal part of the pin term (b), so it is shown but not added. The sum is a + b + d + e + f, and b - c is what the DC block and the large signal add to the match. Because every term comes from the same run, the sum reproduces the error up to rounding, and the residual column shows exactly that.

## How the terms are made

The testmode deck prints every term of its own run as a figure (term_detector_db, term_pin_db, term_match_db, term_gain_db, term_bus_db, and term_detector_nominal_db against the typical design constant). No row reads them. The tone amplitudes come from one DFT bin by meas integ over the last microsecond of the run, 33 to 34 us, which is 900 cycles. On the simulator's own steps this leaves about 0.4 % in each amplitude, so (a), (b) and (f) carry about 0.05 dB each, while their sum does not. On one run (ss_cold, -40 dBm), jarnic.tone's cubic-spline DFT of the same waveform put (f) at -0.01 dB and b - c at -0.03 dB.

`make testmode-budget` runs the bench at the three corners and both levels and prints the two tables below through `python3 -m jarnic.testmode`. The tables here come from the run folders of the CI run of 0a30364 instead (`python3 -m jarnic.testmode build/signoff/jarnic/spec/testmode`, with `--nominal` for the first), which ran the same bench at the same corners and at ss_hot_rlow for the testmode_crossing row. The detector term of a corner is taken at -40 dBm, and the square-law term is what it gains at -30 dBm.

## Before calibration

With the typical design constant of the detector's unit bench (k = 15.7 /V), the terms are as follows. All values are in dB.

| Corner | Pin | (a) detector | (b) pin | (c) match | (d) square law | (e) bus | (f) LNA gain | Sum | Row | Residual |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 dBm | -0.242 | +0.367 | +0.399 | +0.000 | -0.002 | -0.019 | +0.105 | 0.105 | 0.000 |
| tt | -30 dBm | -0.242 | +0.365 | +0.399 | -0.164 | -0.007 | -0.009 | -0.057 | 0.057 | 0.000 |
| ff_hot | -40 dBm | -0.690 | -0.090 | -0.060 | +0.000 | -0.005 | -0.041 | -0.826 | 0.826 | 0.000 |
| ff_hot | -30 dBm | -0.690 | -0.096 | -0.060 | -0.123 | -0.005 | -0.013 | -0.927 | 0.927 | 0.000 |
| ss_cold | -40 dBm | +0.040 | +0.939 | +0.964 | +0.000 | +0.013 | -0.038 | +0.954 | 0.954 | 0.000 |
| ss_cold | -30 dBm | +0.040 | +0.931 | +0.964 | -0.184 | +0.003 | -0.037 | +0.753 | 0.753 | 0.000 |
| ss_hot_rlow | -40 dBm | -1.154 | +0.120 | +0.146 | +0.000 | +0.012 | -0.038 | -1.060 | 1.060 | 0.000 |
| ss_hot_rlow | -30 dBm | -1.154 | +0.114 | +0.146 | -0.118 | -0.003 | -0.042 | -1.204 | 1.204 | 0.000 |

The 2.80 dB that the row read at ss_cold, -40 dBm on commit 0036e08 is not in this table. Of it, 2.60 dB was term (f), which was an artefact of the bench. At the default reltol the tone got 7 points a cycle on the extracted core, and the detector's change came out 10 % high. The bench now runs at reltol=1e-5 (doc/failures/23-testmode-time-step.md), where the transient gain agrees with .ac within 0.08 dB at every corner. The 2.01 dB of the CI run of f8ab0e4 at the same corner is not in it either: the first reading came before the chain had woken (doc/failures/40-testmode-first-reading.md).

What is left is dominated by two terms. The detector reads 0.2 to 1.2 dB low in the whole IP against its unit bench at every corner but ss_cold, where it reads 0.04 dB high. The match moves the pin amplitude by -0.06 dB at ff_hot and +0.96 dB at ss_cold. The bus costs under 0.02 dB at 27 C. The first reading still moved by under 0.001 mV in the 0.6 us before it (det_drift_mv) at every corner.

## One-point calibration

`make calibrate` runs the same bench at tt, 27 C, -35 dBm and writes benches/calibration.sp with the k that makes the test-mode gain equal the .ac gain there. On commit 7c23545 (the redrawn core) that run gave a dV of 36.080 mV with an .ac gain of 18.5604 dB, so k_cal = 15.894 /V. The include is generated, and its first lines name the command, the commit and the netlist of the run. The bench uses k_cal at every corner, and the row's figure gain_err_db is taken with it.

A calibration at typical takes out every systematic term that tt shares with the other corners, such as the detector's in-situ offset from its unit bench and the match at tt. It cannot take out how the terms move between corners.

## After calibration

| Corner | Pin | (a) detector | (b) pin | (c) match | (d) square law | (e) bus | (f) LNA gain | Sum | Row | Residual |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 dBm | -0.296 | +0.367 | +0.399 | +0.000 | -0.002 | -0.019 | +0.052 | 0.052 | 0.000 |
| tt | -30 dBm | -0.296 | +0.365 | +0.399 | -0.164 | -0.007 | -0.009 | -0.111 | 0.111 | 0.000 |
| ff_hot | -40 dBm | -0.744 | -0.090 | -0.060 | +0.000 | -0.005 | -0.041 | -0.879 | 0.879 | 0.000 |
| ff_hot | -30 dBm | -0.744 | -0.096 | -0.060 | -0.123 | -0.005 | -0.013 | -0.980 | 0.980 | 0.000 |
| ss_cold | -40 dBm | -0.013 | +0.939 | +0.964 | +0.000 | +0.013 | -0.038 | +0.901 | 0.901 | 0.000 |
| ss_cold | -30 dBm | -0.013 | +0.931 | +0.964 | -0.184 | +0.003 | -0.037 | +0.700 | 0.700 | 0.000 |
| ss_hot_rlow | -40 dBm | -1.207 | +0.120 | +0.146 | +0.000 | +0.012 | -0.038 | -1.113 | 1.113 | 0.000 |
| ss_hot_rlow | -30 dBm | -1.207 | +0.114 | +0.146 | -0.118 | -0.003 | -0.042 | -1.257 | 1.257 | 0.000 |

The testmode row's six values run from 0.052 to 0.980 dB, and the worst is ff_hot at -30 dBm, so the row is met with 1.02 dB to spare. The testmode_crossing row reads 1.257 dB at ss_hot_rlow, -30 dBm. Against tt, the largest terms are the match and the detector constant. The match moves the reading by -0.46 dB at ff_hot and by +0.57 dB at ss_cold, about the ±0.6 dB that the architecture's budget gave it. The detector constant moves it by -0.45 dB at ff_hot, +0.28 dB at ss_cold and -0.91 dB at ss_hot_rlow, inside the ±1.0 dB of its budget. The square law costs -0.12 to -0.18 dB from -40 to -30 dBm, inside its ±0.2 dB. Because the calibration is taken at tt, ff_hot and ss_cold sit on either side with a spread of 1.97 dB, so no single constant could bring the worst of the three under 0.98 dB.

## Where the figures come from

The calibration comes from commit 7c23545 and the tables from the CI run of 0a30364. Between the two only the mirror's dummies (doc/failures/54), the model and documents changed. The whole IP simulates jarnic_core extracted from its layout (build/extracted/jarnic_core.merged.spice), with the detector, the test bus and the control logic as schematics.

| Figures | Command |
| --- | --- |
| the calibration run | `make calibrate`, which runs `signoff sim signoff/jarnic.toml testmode --corner tt --samples 0 --at temp=27 --at pin_dbm=-35 -j 1` |
| both tables and the rows' eight values | `bash .ci/run` on a fresh clone of 0a30364, whose `signoff run` ran the testmode bench at tt, ss_cold, ff_hot and ss_hot_rlow at -40 and -30 dBm; `make testmode-budget` runs the first three alone |

In that CI run the longest testmode run took 659 s of wall time (ss_cold, -30 dBm), one run to a core. `make testmode-budget JOBS=6` on 0a30364 (tt, ss_cold and ff_hot) gave the same values to the printed digit.
