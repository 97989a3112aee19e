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

`make testmode-budget` runs the bench at the three corners and both levels and prints the two tables below through `python3 -m jarnic.testmode`. The tables here come from the run folders of the CI run of 9952df9 instead (`python3 -m jarnic.testmode build/signoff/jarnic/spec/testmode`, with `--nominal` for the first), which ran the same bench at the same corners and at ss_hot_rlow for the testmode_crossing row. The detector term of a corner is taken at -40 dBm, and the square-law term is what it gains at -30 dBm.

## Before calibration

With the typical design constant of the detector's unit bench (k = 15.7 /V), the terms are as follows. All values are in dB.

| Corner | Pin | (a) detector | (b) pin | (c) match | (d) square law | (e) bus | (f) LNA gain | Sum | Row | Residual |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 dBm | -0.226 | +0.531 | +0.551 | +0.000 | -0.001 | -0.057 | +0.247 | 0.247 | 0.000 |
| tt | -30 dBm | -0.226 | +0.518 | +0.551 | -0.166 | -0.007 | -0.031 | +0.088 | 0.088 | 0.000 |
| ff_hot | -40 dBm | -0.692 | -0.013 | +0.029 | +0.000 | -0.005 | -0.028 | -0.739 | 0.739 | 0.000 |
| ff_hot | -30 dBm | -0.692 | -0.012 | +0.029 | -0.118 | -0.005 | -0.012 | -0.839 | 0.839 | 0.000 |
| ss_cold | -40 dBm | +0.056 | +1.129 | +1.145 | +0.000 | +0.013 | -0.071 | +1.128 | 1.128 | 0.000 |
| ss_cold | -30 dBm | +0.056 | +1.114 | +1.145 | -0.185 | +0.005 | -0.056 | +0.934 | 0.934 | 0.000 |
| ss_hot_rlow | -40 dBm | -1.143 | +0.228 | +0.248 | +0.000 | +0.012 | -0.061 | -0.965 | 0.965 | 0.000 |
| ss_hot_rlow | -30 dBm | -1.143 | +0.218 | +0.248 | -0.120 | -0.003 | -0.047 | -1.096 | 1.096 | 0.000 |

The 2.80 dB that the row read at ss_cold, -40 dBm on commit 0036e08 is not in this table. Of it, 2.60 dB was term (f), which was an artefact of the bench. At the default reltol the tone got 7 points a cycle on the extracted core, and the detector's change came out 10 % high. The bench now runs at reltol=1e-5 (doc/failures/23-testmode-time-step.md), where the transient gain agrees with .ac within 0.08 dB at every corner. The 2.01 dB of the CI run of f8ab0e4 at the same corner is not in it either: the first reading came before the chain had woken (doc/failures/40-testmode-first-reading.md).

What is left is dominated by two terms. The detector reads 0.2 to 1.1 dB low in the whole IP against its unit bench at every corner but ss_cold, where it reads 0.06 dB high. The match lifts the pin amplitude by 0.03 dB at ff_hot and by 1.15 dB at ss_cold. The bus costs under 0.02 dB at 27 C. The first reading still moved by under 0.001 mV in the 0.6 us before it (det_drift_mv) at every corner.

## One-point calibration

`make calibrate` runs the same bench at tt, 27 C, -35 dBm and writes benches/calibration.sp with the k that makes the test-mode gain equal the .ac gain there. On commit 73f695c that run gave a dV of 33.706 mV with an .ac gain of 18.1218 dB, so k_cal = 16.426 /V. The include is generated, and its first lines name the command, the commit and the netlist of the run. The bench uses k_cal at every corner, and the row's figure gain_err_db is taken with it.

A calibration at typical takes out every systematic term that tt shares with the other corners, such as the detector's in-situ offset from its unit bench and the match at tt. It cannot take out how the terms move between corners.

## After calibration

| Corner | Pin | (a) detector | (b) pin | (c) match | (d) square law | (e) bus | (f) LNA gain | Sum | Row | Residual |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 dBm | -0.422 | +0.531 | +0.551 | +0.000 | -0.001 | -0.057 | +0.051 | 0.051 | 0.000 |
| tt | -30 dBm | -0.422 | +0.518 | +0.551 | -0.166 | -0.007 | -0.031 | -0.108 | 0.108 | 0.000 |
| ff_hot | -40 dBm | -0.888 | -0.013 | +0.029 | +0.000 | -0.005 | -0.028 | -0.935 | 0.935 | 0.000 |
| ff_hot | -30 dBm | -0.888 | -0.012 | +0.029 | -0.118 | -0.005 | -0.012 | -1.035 | 1.035 | 0.000 |
| ss_cold | -40 dBm | -0.140 | +1.129 | +1.145 | +0.000 | +0.013 | -0.071 | +0.932 | 0.932 | 0.000 |
| ss_cold | -30 dBm | -0.140 | +1.114 | +1.145 | -0.185 | +0.005 | -0.056 | +0.738 | 0.738 | 0.000 |
| ss_hot_rlow | -40 dBm | -1.340 | +0.228 | +0.248 | +0.000 | +0.012 | -0.061 | -1.161 | 1.161 | 0.000 |
| ss_hot_rlow | -30 dBm | -1.340 | +0.218 | +0.248 | -0.120 | -0.003 | -0.047 | -1.292 | 1.292 | 0.000 |

The testmode row's six values run from 0.051 to 1.035 dB, and the worst is ff_hot at -30 dBm, so the row is met with 0.97 dB to spare. The testmode_crossing row reads 1.292 dB at ss_hot_rlow, -30 dBm. Against tt, the largest terms are the match and the detector constant. The match moves the reading by -0.52 dB at ff_hot and by +0.59 dB at ss_cold, about the ±0.6 dB that the architecture's budget gave it. The detector constant moves it by -0.47 dB at ff_hot, +0.28 dB at ss_cold and -0.92 dB at ss_hot_rlow, inside the ±1.0 dB of its budget. The square law costs -0.12 to -0.19 dB from -40 to -30 dBm, inside its ±0.2 dB. Because the calibration is taken at tt, ff_hot and ss_cold sit on either side with a spread of 1.97 dB, so no single constant could bring the worst of the three under 0.98 dB.

## Where the figures come from

The calibration comes from commit 73f695c and the tables from the CI run of 9952df9, which differ only in documents and the calibration include. The whole IP simulates jarnic_core extracted from its layout (build/extracted/jarnic_core.merged.spice), with the detector, the test bus and the control logic as schematics.

| Figures | Command |
| --- | --- |
| the calibration run | `make calibrate`, which runs `signoff sim signoff/jarnic.toml testmode --corner tt --samples 0 --at temp=27 --at pin_dbm=-35 -j 1` |
| both tables and the rows' eight values | `bash .ci/run` on a fresh clone of 9952df9, whose `signoff run` ran the testmode bench at tt, ss_cold, ff_hot and ss_hot_rlow at -40 and -30 dBm; `make testmode-budget` runs the first three alone |

A testmode run at reltol=1e-5 took 375 to 410 s of wall time at -40 dBm and 505 to 535 s at -30 dBm in that CI run, one run to a core.
