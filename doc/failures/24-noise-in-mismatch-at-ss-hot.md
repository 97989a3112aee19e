# Noise figure at ss_hot in mismatch, and the RFOUT servo's range

## What failed

On the extracted core the noise figure at ss_hot read 4.46 dB against the 4.5 dB limit, and in 20 mismatch samples at ss_hot five samples lay over it, up to 4.56 dB (`signoff sim` of the noise bench with `--samples 20` at ss_hot, extracted). The locked mismatch rows sample tt only, so this showed only once samples ran at the other corners too.

A noise breakdown of the schematic at ss_hot (the noise bench with every device's share printed, wiring budget on) put M2 first among the devices, at 25 % of the output noise, ahead of M1's uncancelled part (11 %) and Rf (8 %).

## First fix and what it broke

M2's share falls with gm2, and M2 sits in moderate inversion, so more current buys gm without a wider gate and without more capacitance at RFIN. Its replica mirror went from 8.4 to 10.1 units per finger (I2 from 5.5 to 6.6 mA at tt) with the bleed raised alike, and R13 went from 46 to 48 kohm to keep M2's saturation margin. The noise figure at ss_hot dropped to 4.16 dB extracted, but the intercept at ss_hot_rlow fell to -10.6 dBm against the -10 dBm of row iip3_transistors. M3 now carried 1.5 mA and needed more VGS, and at ss_hot_rlow the RFOUT servo's output was already within 80 mV of VDD. The servo ran out of range, RFOUT fell from 0.55 to 0.50 V, and M2's cascode was left with 54 mV (schematic diagnostics).

## Fix

M3 went from 28 to 36 um, so it needs less VGS, and the bleed went to 19 units a finger (0.81 of I2), so M3 carries about 1.25 mA as before. RFOUT at ss_hot_rlow came back to about 0.55 V, and gm2/gm3 stays near 1 + Rf/Rs. The servo itself does not regulate there, though: its output still sits at the top of its range, 73 mV under VDD, and RFOUT is 128 mV under its set point (doc/failures/34-rfout-servo-headroom.md). The supply current rises from 8.97 to 10.18 mA at tt, against 11 mA.

| Figure (extracted, `signoff run signoff/jarnic.toml` before and after this change) | Before | After |
| --- | --- | --- |
| NF at 900 MHz, ss_hot | 4.46 dB | 4.33 dB |
| NF in 20 samples, worst corner (ss_hot) | 4.56 dB | 4.40 dB |
| S11, ss_hot | -9.85 dB | -9.63 dB |
| IIP3, worst corner | -8.29 dBm (ss_cold) | -8.40 dBm (ss_cold) |
| Supply current, tt | 8.97 mA | 10.18 mA |

The noise breakdown and the saturation figures are from the schematic. Every other figure is from the whole IP on the extracted core.
