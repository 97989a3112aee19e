# The RFOUT servo's room in samples, and the intercept at the cold crossings

Two changes after the servo redesign of doc/failures/52 moved each other's margins, so they are kept together here.

## The intercept at the cold crossings

The bleed of doc/failures/52 (R15 56 um, MN13 188 units, MP16 W = 4) gives M3 too little current at the fast cold crossings. On the schematic of commit c1c2bb0, `signoff sim crossings/jarnic_crossings.toml model --schematic --samples 0` reads -11.11 dBm at ff_cold_rhigh, -11.51 dBm at ff_cold_rhigh_1v62 and -11.28 dBm at fs_cold, against the specification's -10 dBm. Only ff_cold_rhigh missed before the redesign.

The bleed's share has three knobs: R15 takes a current out of the replica that falls less with temperature than the sink's, so a shorter R15 gives M3 more current cold than hot; the sink MN13 sets the share at every temperature; and MP16 cuts the share at 1.98 V only. Each step was run on the schematic with the model bench at the cold crossings, the noise bench at ss_hot and ff_hot_rhigh, and servo_rfout at ss_hot_rlow (one run each, `--samples 0` unless named):

| R15 | MN13 | MP16 W | OTA output | ff_cold_rhigh | ff_cold_rhigh_1v62 | fs_cold | NF ss_hot | NF ff_hot_rhigh | Servo gain, ss_hot_rlow |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 56 um | 188 | 4 | 128/4 | -11.11 dBm | -11.51 dBm | -11.28 dBm | 4.053 dB | 4.080 dB | 29.7 dB |
| 56 um | 188 | 8 | 128/4 | -9.49 dBm | | | | 4.256 dB | |
| 40 um | 196 | 4 | 128/4 | -9.82 dBm | | | 4.070 dB | 4.084 dB | 27.9 dB |
| 34 um | 204 | 6 | 128/4 | -9.11 dBm | -9.95 dBm | -9.75 dBm | 4.067 dB | 4.155 dB | 28.4 dB, 19.4 dB in the worst of 20 samples |
| 28 um | 212 | 6 | 128/4 | -8.42 dBm | -9.10 dBm | -8.90 dBm | 4.076 dB | 4.148 dB | 27.4 dB, 18.1 dB in the worst of 20 |
| 28 um | 218 | 6 | 128/4 | -9.80 dBm | -10.41 dBm | -10.33 dBm | 4.045 dB | 4.098 dB | 30.5 dB, 22.4 dB in the worst of 20 |
| 30 um | 210 | 6 | 256/4 | -8.90 dBm | -9.63 dBm | -9.45 dBm | 4.067 dB | 4.142 dB | 30.3 dB, 22.0 dB in the worst of 20 |

MP16 alone (second line) buys the intercept at 1.98 V with 0.18 dB of NF at ff_hot_rhigh, so it stays small. Every gain of current cold costs the servo's room at ss_hot_rlow, because R15 is a 0p35 resistor and takes more current out of the replica at low resistance, so M3's VGS3 grows there. Twice the OTA's output mirror (256/4, in 16 fingers of 16 um) gives the loop its room back, and the last line is the design. The model's intercept at ss_hot_rlow stays at -9.20 dBm and at ss_hot -8.94 dBm.

## The servo's room in samples on the extracted core

With the bias cut of doc/failures/61 (the VB2 replica on 6 of M2's fingers) the same design missed the project's row on the DC loop gain at ss_hot_rlow on the extracted core: 18.3 dB in the worst of 20 samples (`signoff sim signoff/jarnic.toml servo_rfout --corner ss_hot_rlow --samples 20`, extracted core of the merged tree), and 11.3 dB in sample 19 after a change of the layout that reordered the draws. VB3 sat 0.123 and 0.11 V under VDD in those samples, against 0.19 V at nominal.

M3 carries about a fifth of I2, so a spread of I2 returns about four times larger in M3's current and in VGS3. The VB2 replica on 6 fingers spreads I2 more than on 16 (doc/failures/61). On the same extracted core, with only the replica's finger count changed:

| VB2 replica | Worst DC loop gain in 20 samples, ss_hot_rlow | Worst RFOUT error |
| --- | --- | --- |
| 6 fingers | 11.3 dB (missed) | 10.6 mV (missed) |
| 12 fingers | 20.3 dB | 7.9 mV |
| 16 fingers | 25.1 dB | 6.7 mV |

The replica is back on 16 fingers, as before the cut, and the bias block keeps the other two cuts (the VB1 and VREP replicas on 2 fingers, leg A of the beta multiplier at half its current). To keep the core narrow, the PMOS mirror that feeds MP4 is drawn in six rows instead of four (doc/layout.md).
