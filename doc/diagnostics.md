# Device figures of the schematic

These figures come from benches/diag.sp, which probes devices by name and so runs on the schematic only. `make diagnostics` runs it at every corner and in 20 fixed-seed mismatch samples at tt (`signoff sim signoff/jarnic.toml diag --schematic`), with the wiring budget of doc/layout.md. The tables are from `make diagnostics` on this machine at commit 3a28d00.

## Saturation margins

VDS minus Vdsat of each device in the signal path, in volts. The specification's check asks for 50 mV or more everywhere.

| Corner | ML | M1 | M1C | M2 | M2C | M3 | MB | Least | VDD - VB3 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.52 | 0.26 | 0.39 | 0.11 | 0.20 | 1.11 | 0.70 | 0.11 | 0.490 V |
| ss_cold | 0.52 | 0.18 | 0.44 | 0.08 | 0.22 | 1.05 | 0.81 | 0.08 | 0.304 V |
| ss_hot | 0.37 | 0.20 | 0.28 | 0.10 | 0.12 | 0.88 | 0.42 | 0.10 | 0.273 V |
| ff_cold | 0.66 | 0.28 | 0.53 | 0.11 | 0.27 | 1.31 | 0.93 | 0.11 | 0.701 V |
| ff_hot | 0.49 | 0.35 | 0.30 | 0.16 | 0.16 | 1.12 | 0.55 | 0.16 | 0.608 V |
| ss_hot_rlow | 0.29 | 0.14 | 0.27 | 0.11 | 0.09 | 0.83 | 0.30 | 0.09 | 0.178 V |
| tt, 20 samples | | | | 0.09 to 0.12 | 0.19 to 0.21 | | | 0.09 | 0.452 to 0.526 V |

The least margin is M2's at ss_cold, 75 mV, which the cascode gate bias sets. M2C's is least at ss_hot_rlow, 92 mV, where the RFOUT servo's set point is lowest against D2 and VB3 still keeps 0.18 V under VDD (doc/failures/52-rfout-servo-in-range.md).

## Cancellation and the noise formula

| Corner | gm1 | gm2 | gm3 | gm2/gm3 | 1 + Rf/Rs | M3 overdrive | gamma at M2's bias | F from the formula |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.3 mS | 108.5 mS | 13.0 mS | 8.31 | 8.88 | 0.19 V | 1.76 | 1.67 dB |
| ss_cold | 20.3 mS | 94.1 mS | 14.2 mS | 6.64 | 9.91 | 0.16 V | 1.60 | 1.35 dB |
| ss_hot | 19.9 mS | 87.3 mS | 10.5 mS | 8.32 | 9.91 | 0.27 V | 1.93 | 1.83 dB |
| ff_cold | 27.3 mS | 131.1 mS | 15.8 mS | 8.28 | 7.80 | 0.15 V | 1.57 | 1.58 dB |
| ff_hot | 25.9 mS | 121.4 mS | 13.8 mS | 8.77 | 7.80 | 0.31 V | 1.89 | 1.90 dB |
| ss_hot_rlow | 23.5 mS | 116.9 mS | 12.2 mS | 9.56 | 7.75 | 0.34 V | 1.98 | 2.12 dB |

In 20 samples at tt, gm2/gm3 runs from 7.88 to 9.05 (sigma 0.37), against 7.81 to 9.05 (sigma 0.39) in the release before. M3's current is the difference of I2 and a bleed of 0.82 of it, so the bleed's mismatch moves it further than it did at 0.79.

The column 1 + Rf/Rs, and the formula with it, take Rf from the resistance that ngspice gives the instance, which leaves out the kit's temperature coefficient, so the same figure stands at -40 and 125 C. With the coefficient, RF alone at each corner's temperature (the kit's library, one .op) gives 1 + Rf/Rs of 8.88 at tt, 9.72 at ss_cold, 10.29 at ss_hot, 7.65 at ff_cold, and 8.08 at ff_hot and ss_hot_rlow (doc/values.md). At 125 C the table's Rf is about 4 % low, so the formula reads F a little high there, and a little low at -40 C.

gm2/gm3 misses 1 + Rf/Rs by up to a third at the corners. M3's share of I2 is set by the bias alone, and its shape comes from R15, which makes the bleed's share rise with temperature, and MP16, which makes it fall with the supply (doc/failures/52 and 53). So the ratio follows temperature and supply, while 1 + Rf/Rs follows the resistor corner. Against the release before it comes closer at ss_hot (8.32 against 7.77), ff_cold (8.28 against 9.48) and ff_hot (8.77 against 9.07), stays near it at tt (8.31 against 8.38), and moves away at ss_cold (6.64 against 7.53) and ss_hot_rlow (9.56 against 9.12). The cold corners take more of M3's current on purpose, because the intercept at the cold crossings needs M3's overdrive there, and ss_cold has the most noise margin (2.7 dB). A ratio that followed 1 + Rf/Rs at ss_hot_rlow would need more current in M3, and so a larger VGS3, exactly where VB3 has the least room. The RFOUT servo moves only VB3, so it does not undo any of this. The residual of the noise bench in 20 samples at every corner is held by the row cancel_mismatch_corners (README).
