# Device figures of the schematic

These figures come from benches/diag.sp, which probes devices by name and so runs on the schematic only. `make diagnostics` runs it at every corner and in 20 fixed-seed mismatch samples at tt (`signoff sim signoff/jarnic.toml diag --schematic`), with the wiring budget of doc/layout.md. The tables are from that run on this machine at commit 5d48894, with `-j 1` per corner and for the samples.

## Saturation margins

VDS minus Vdsat of each device in the signal path, in volts. The specification's check asks for 50 mV or more everywhere.

| Corner | ML | M1 | M1C | M2 | M2C | M3 | MB | Least | VDD - VB3 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.52 | 0.26 | 0.39 | 0.11 | 0.20 | 1.12 | 0.68 | 0.11 | 0.505 V |
| ss_cold | 0.52 | 0.18 | 0.44 | 0.07 | 0.22 | 1.06 | 0.78 | 0.07 | 0.328 V |
| ss_hot | 0.37 | 0.20 | 0.28 | 0.10 | 0.12 | 0.89 | 0.39 | 0.10 | 0.284 V |
| ff_cold | 0.65 | 0.28 | 0.53 | 0.12 | 0.27 | 1.32 | 0.91 | 0.12 | 0.719 V |
| ff_hot | 0.49 | 0.35 | 0.30 | 0.16 | 0.16 | 1.13 | 0.51 | 0.16 | 0.625 V |
| ss_hot_rlow | 0.29 | 0.15 | 0.28 | 0.11 | 0.09 | 0.83 | 0.26 | 0.09 | 0.190 V |
| tt, 20 samples | | | | 0.09 to 0.12 | 0.19 to 0.21 | | | 0.09 | 0.466 to 0.542 V |

The least margin is M2's at ss_cold, 71 mV, which the cascode gate bias sets. M2C's is least at ss_hot_rlow, 92 mV, where the RFOUT servo's set point is lowest against D2 and VB3 still keeps 0.19 V under VDD (doc/failures/52-rfout-servo-in-range.md).

## Cancellation and the noise formula

| Corner | gm1 | gm2 | gm3 | gm2/gm3 | 1 + Rf/Rs | M3 overdrive | gamma at M2's bias | F from the formula |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.3 mS | 108.5 mS | 12.3 mS | 8.82 | 8.88 | 0.17 V | 1.76 | 1.73 dB |
| ss_cold | 20.2 mS | 93.8 mS | 12.9 mS | 7.27 | 9.91 | 0.13 V | 1.60 | 1.43 dB |
| ss_hot | 19.8 mS | 87.2 mS | 10.1 mS | 8.59 | 9.91 | 0.26 V | 1.93 | 1.88 dB |
| ff_cold | 27.5 mS | 131.3 mS | 14.6 mS | 8.99 | 7.80 | 0.13 V | 1.57 | 1.65 dB |
| ff_hot | 26.0 mS | 121.5 mS | 13.4 mS | 9.07 | 7.80 | 0.30 V | 1.89 | 1.94 dB |
| ss_hot_rlow | 23.4 mS | 116.7 mS | 12.0 mS | 9.69 | 7.75 | 0.33 V | 1.98 | 2.14 dB |

In 20 samples at tt, gm2/gm3 runs from 8.24 to 9.90 (sigma 0.53), against 7.81 to 9.05 (sigma 0.39) in the release before. M3's current is the difference of I2 and a bleed of 0.82 of it, so the bleed's mismatch moves it further than it did at 0.79.

The column 1 + Rf/Rs, and the formula with it, take Rf from the resistance that ngspice gives the instance, which leaves out the kit's temperature coefficient, so the same figure stands at -40 and 125 C. With the coefficient, RF alone at each corner's temperature (the kit's library, one .op) gives 1 + Rf/Rs of 8.88 at tt, 9.72 at ss_cold, 10.29 at ss_hot, 7.65 at ff_cold, and 8.08 at ff_hot and ss_hot_rlow (doc/values.md). At 125 C the table's Rf is about 4 % low, so the formula reads F a little high there, and a little low at -40 C.

gm2/gm3 misses 1 + Rf/Rs by up to a third at the corners. R15 makes the bleed's share of I2 rise with temperature and MP16 makes it fall with the supply (doc/failures/52-rfout-servo-in-range.md), so the ratio now follows those, while 1 + Rf/Rs follows the resistor corner. It comes closer at ss_hot (8.59 against 7.71 in the release before) and at tt (8.82 against 8.38), is about as far at ff_cold and ff_hot (8.99 and 9.07 against 9.48 and 9.07), and moves away at ss_hot_rlow (9.69 against 9.01). A ratio that followed 1 + Rf/Rs at ss_hot_rlow would need more current in M3, and so a larger VGS3, exactly where VB3 has the least room. The net-level residual of the noise bench stays between 0.26 and 0.42 over the corners in 20 samples (schematic, commit 5d48894).
