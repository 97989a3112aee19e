# Production test procedure

The tester checks Jarnic's gain at 900 MHz with DC readings only. It applies a tone of known power at RFIN and reads, on the TEST pin, the change that the tone makes in the output of a square-law detector on RFOUT. A matched dummy detector with no tone gives the reference, so the offset of the pair drops out when the tester subtracts the readings taken with the tone off from those taken with it on. One constant, taken once at typical, turns the reading into gain.

## Set-up

| Item | Value |
| --- | --- |
| Supply | VDD 1.8 V, 27 C |
| Source | 50 ohm, 900 MHz, through the application's 100 pF DC block into RFIN |
| Levels | -40 dBm and -30 dBm available power, one at a time |
| TEST load | the tester's DC meter, 1 Mohm and up to 10.5 pF, resolution 0.1 mV or better |
| RFOUT | left on chip (the mixer input, 150 fF); no probe on RFOUT |
| PD, TSEL1, TSEL0 | static logic levels, 0 V or VDD |

## Modes

| PD | TSEL1 | TSEL0 | Mode | TEST carries |
| --- | --- | --- | --- | --- |
| 1 | x | x | power-down | high impedance |
| 0 | 0 | 0 | normal | high impedance |
| 0 | 0 | 1 | detector | DET, the detector on RFOUT |
| 0 | 1 | 0 | dummy | DUM, the matched dummy |
| 0 | 1 | 1 | replica | VREP, a replica of the RFIN bias |

The detector and its dummy are powered only in the detector and dummy modes.

## Steps

The waits below are those of the testmode bench (benches/testmode.sp), which runs this procedure on the whole IP. The first reading waits 20 us after the supply, the limit of the wake_up row, because at ss_cold the chain is still settling 12 us after the supply (doc/failures/40-testmode-first-reading.md). A newly selected output falls by about 70 mV into the tester's load, and it takes 6 us to come within 0.04 mV of its final value (doc/failures/39-testmode-settling.md). So each reading after a change of TSEL is taken 6 us after the change, and the procedure changes TSEL only twice. The bench averages the meter over the last 0.3 us of each wait.

1. Apply VDD with PD = 0 and TSEL = 01, RF off. Wait 20 us for the bias and the servos to settle (the wake_up row holds the LNA within 20 us of PD falling).
2. Read DET_off on TEST.
3. Set TSEL = 10. Wait 6 us and read DUM_off.
4. Turn the tone on at the test level P. Wait 2 us and read DUM_on. DUM takes no RF, but the tone moves it by -0.3 to -0.8 mV through the bias that it shares with DET, and 2 us brings DUM within 0.06 mV of that shift, which DET carries too (extended runs of the testmode deck at ss_cold and ss_hot_rlow, extracted core, doc/failures/40-testmode-first-reading.md).
5. Set TSEL = 01. Wait 6 us and read DET_on.
6. Turn the tone off and repeat steps 2 to 5 at the second level, after 6 us in DET with RF off.
7. Optionally, set TSEL = 11 and read VREP on TEST. It lies within 15 mV of the DC level on RFIN (the vrep_on_test row, 3.5 mV at worst), which is 0.83 to 0.91 V over the corners (startup bench in the CI run of 9952df9, extracted core), and flags a bias fault without RF.

The readings must be taken with the same waits as the calibration, because the tail of each settling belongs to the constant k.

## Formula

The change of DUM minus DET between the two states is

    dV = (DUM_on - DET_on) - (DUM_off - DET_off)

and the gain from RFIN to RFOUT follows as

    G = sqrt(dV / k) / A,    A = sqrt(2 P Rs),    Rs = 50 ohm

where A is the pin amplitude of a matched source at available power P. dV must come out positive, because the tone pulls DET down. A negative dV shows DET and DUM swapped on the bus, and fails the part. In decibels, G_dB = 20 log10(G). The calibration constant is

    k = 15.894 /V

from benches/calibration.sp, written by `make calibrate` from the testmode bench at tt, 27 C, -35 dBm on commit 7c23545, with the whole IP on the extracted core. A tester that has its own golden parts can take k again in the same way, from one part at -35 dBm against a gain measured on a network analyser.

## Example

At tt, -40 dBm (A = 3.162 mV), the testmode bench of the CI run of 0a30364 read DET_off 1.129670 V, DUM_off 1.129629 V, DUM_on 1.129662 V and DET_on 1.118163 V. So dV = 11.540 mV and G = sqrt(11.540e-3 / 15.894) / 3.162e-3 = 8.522, or 18.61 dB, against the .ac gain of 18.56 dB. The change at -40 dBm is about 12 mV, so the 0.1 mV resolution of the meter costs at most 0.15 dB over the four readings.

## Pass band

A part passes when G_dB lies between 16.0 and 20.6 dB at both levels. The low limit is the specification's 14 dB at 900 MHz plus the 2 dB that the test mode may read away from the .ac gain. The high limit is the greatest .ac gain at 900 MHz over every corner and temperature, 18.56 dB at tt and 27 C (row gain_900_ceiling in the CI run of 0a30364, extracted core), plus the same 2 dB. A reading above it points to a fault, such as an open feedback resistor, rather than a good part. Averaged readings at -40 and -30 dBm should agree within about 0.5 dB, and a larger gap shows compression or a detector that has left its square law. Single readings at -40 dBm can differ by more, because each carries the detector's own low-frequency noise. So the tester repeats the off and on readings and averages them before it applies this check and the pass band.

## Error budget

The testmode row holds G within 2 dB of the .ac gain at tt, ss_cold and ff_hot, 27 C, at both levels, and the project's testmode_crossing row at ss_hot_rlow. doc/testmode_budget.md splits the error into its terms. In the CI run of 0a30364, with the whole IP on the redrawn, extracted core and the calibration above, the rows read:

| Corner | -40 dBm | -30 dBm |
| --- | --- | --- |
| tt | 0.05 dB | 0.11 dB |
| ss_cold | 0.90 dB | 0.70 dB |
| ff_hot | 0.88 dB | 0.98 dB |
| ss_hot_rlow | 1.11 dB | 1.26 dB |

| Term | Budget of the architecture | Seen against tt |
| --- | --- | --- |
| input match | ±0.6 dB | -0.46 dB (ff_hot) to +0.57 dB (ss_cold) |
| detector constant k | ±1.0 dB | -0.91 dB (ss_hot_rlow) to +0.28 dB (ss_cold) |
| square law, -40 to -30 dBm | ±0.2 dB | -0.12 to -0.18 dB |
| readings, 0.1 mV each | ±0.2 dB | not simulated (the bench reads exact averages) |
| detector noise | not budgeted | not simulated, because the bench is a noiseless transient. The detector's own low-frequency noise, which DET and DUM do not cancel when they are read microseconds apart, moves a single reading at -40 dBm by a large share of this budget |
| test bus | | under 0.02 dB at 27 C |

Every simulated term stays inside its share, and the worst total of the locked corners is 0.98 dB at ff_hot, -30 dBm (CI run of 0a30364).

## Mismatch

`make testmode-mismatch JOBS=8` ran this procedure in 20 fixed-seed mismatch samples at tt, 27 C, at both levels, on commit 9952df9 with the whole IP on the extracted core of that tree and k = 16.426 /V; it was not run again on the redrawn core (`signoff sim signoff/jarnic.toml testmode --corner tt --samples 20 --at temp=27 --at pin_dbm=-40,-30 -j 8`, then `python3 -m jarnic.testmode build/testmode_mismatch --samples`). The gain error against each sample's own .ac gain was:

| Pin | Samples | Mean | Sigma | Worst | Worst sample |
| --- | --- | --- | --- | --- | --- |
| -40 dBm | 20 | 0.059 dB | 0.037 dB | 0.166 dB | 4 |
| -30 dBm | 20 | 0.117 dB | 0.055 dB | 0.230 dB | 19 |

The pair's offset, DET_off minus DUM_off, ran from -63.7 to +58.4 mV over the samples, and the readings took it out: no sample reads more than 0.23 dB off. The .ac gain itself spreads with a sigma of 0.145 dB over the samples and the test-mode gain with 0.134 dB, so the test follows the part rather than the typical gain. Only tt was sampled; the corners' rows above hold at nominal only.
