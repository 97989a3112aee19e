# Input intercept at fast, cold, high-resistor crossings

## What failed

The model bench on the extracted core put the input intercept at ff_cold_rhigh (ff, 1.98 V, -40 C, resistors and capacitors high) at -10.48 dBm, with the transistor two-tone at -10.48 dBm too, against the -10 dBm of row iip3_transistors. The locked corners never pair fast transistors with high resistors, so CI did not see it. The other cold corners hold.

| Corner | Process, supply, temperature, resistors | Model IIP3 | Transistor IIP3 | idd |
| --- | --- | --- | --- | --- |
| ff_cold_rhigh | ff, 1.98 V, -40 C, high | -10.48 dBm | -10.48 dBm | 7.27 mA |
| ff_cold_rhigh_1v62 | ff, 1.62 V, -40 C, high | -9.04 dBm | -9.03 dBm | 6.85 mA |
| ss_cold_1v98 | ss, 1.98 V, -40 C, high | -9.21 dBm | -9.18 dBm | 7.27 mA |
| ss_cold | ss, 1.62 V, -40 C, high | -8.49 dBm | -8.46 dBm | 6.85 mA |
| ff_cold | ff, 1.98 V, -40 C, low | -7.78 dBm | -7.79 dBm | 10.64 mA |

These are from the model bench of crossings/jarnic_crossings.toml on the extracted core. Every other figure in this record is from the schematic.

## Cause

The constant-gm bias scales every overdrive as 1/(µCox R), so fast transistors, cold, with high resistors give M3 the least overdrive of any corner. On the schematic M3 has 0.095 V of overdrive at ff_cold_rhigh and 0.413 V at ss_hot_rlow (the diag bench). At 0.095 V M3 sits in moderate inversion, where its VGS follows the signal current less linearly than a square law would.

All of M2's signal current flows through M3, because the bleed is a current source. For a square-law follower the intercept then goes as I3/gm2, the ratio of M3's quiescent current to M2's transconductance, and does not depend on M3's size. With gm2/gm3 held near 1 + Rf/Rs, this is the 0.3 Vov3 of the M3 window in architecture.md. So the knob that matters is the share of I2 that M3 carries, now 0.19 with the bleed at 0.81 of I2.

The opposite corner sets the limit on that knob. At ss_hot_rlow the RFOUT servo already sits at its rail with VB3 82 mV under VDD, and RFOUT stands 0.542 V, which leaves M2 and its cascode 0.109 V over saturation (doc/failures/34-rfout-servo-headroom.md). Anything that raises VGS3 there pulls RFOUT down one for one and takes the cascode's margin.

The schematic reads lower than the extracted core at the cold corners: -13.93 dBm against -10.48 dBm at ff_cold_rhigh, and -9.85 dBm against -8.46 dBm at ss_cold. The gap is not the same at every corner, so the attempts below are judged against the unchanged schematic and their extracted figures are still to be taken.

## Attempts

Each attempt is one change to the generators (cells/gen_jarnic_lna.py or cells/gen_jarnic_bias.py), typed out and netlisted with `make netlists` in a copy of the tree. The bleed share is set by MN13, the sink that feeds the bleed replica, in units of 3.2 uA per bleed finger.

| Attempt | Change |
| --- | --- |
| Unchanged | M3 36/0.15 um (nf 18), MN13 19 units a bleed finger (0.81 of I2), M3 body on VSS |
| M3 narrower | M3 28/0.15 um (nf 14), as before doc/failures/24 |
| M3 longer | M3 36/0.25 um (nf 18) |
| Bleed 17 | MN13 17 units a bleed finger (0.72 of I2) |
| Bleed 18 | MN13 18 units a bleed finger (0.77 of I2) |
| Bleed 17, M3 body on RFOUT | bleed 17, with M3's body tied to its source |

| Figure (schematic) | Unchanged | M3 narrower | M3 longer | Bleed 17 | Bleed 18 | Bleed 17, body on RFOUT |
| --- | --- | --- | --- | --- | --- | --- |
| IIP3, ff_cold_rhigh | -13.93 dBm | -13.25 dBm | -12.35 dBm | -9.08 dBm | -11.35 dBm | -8.94 dBm |
| IIP3, ss_cold | -9.85 dBm | -9.84 dBm | -10.07 dBm | -8.67 dBm | -9.03 dBm | -9.30 dBm |
| IIP3, ss_hot_rlow | -9.31 dBm | -11.48 dBm | -11.10 dBm | -9.97 dBm | -9.61 dBm | -9.45 dBm |
| Vov3, ff_cold_rhigh | 0.095 V | 0.111 V | 0.097 V | 0.128 V | 0.113 V | 0.138 V |
| gm2/gm3, ff_cold_rhigh (1 + Rf/Rs = 9.98) | 9.43 | 10.51 | 12.10 | 7.26 | 8.09 | 7.38 |
| Band gain, ff_cold_rhigh | 18.91 dB | 19.19 dB | 19.71 dB | 18.31 dB | 18.56 dB | 18.89 dB |
| NF at 900 MHz, ff_cold_rhigh | 2.43 dB | | | 2.61 dB | | 2.60 dB |
| Band gain, ss_hot_rlow | 18.09 dB | 18.46 dB | 18.23 dB | 18.11 dB | 18.12 dB | 18.65 dB |
| S11, ss_hot_rlow | -12.67 dB | -12.59 dB | -12.63 dB | -12.60 dB | -12.64 dB | -12.57 dB |
| RFOUT, ss_hot_rlow | 0.542 V | 0.498 V | 0.459 V | 0.517 V | 0.531 V | 0.549 V |
| M2 VDS, ss_hot_rlow | 0.271 V | 0.267 V | 0.263 V | 0.269 V | 0.270 V | 0.271 V |
| M2C VDS, ss_hot_rlow | 0.271 V | 0.231 V | 0.196 V | 0.248 V | 0.261 V | 0.278 V |
| M2 over saturation, ss_hot_rlow | 0.109 V | 0.105 V | 0.101 V | 0.107 V | 0.108 V | 0.109 V |
| M2C over saturation, ss_hot_rlow | 0.109 V | 0.068 V | 0.031 V | 0.085 V | 0.099 V | 0.115 V |
| Least saturation margin, ss_hot_rlow | 0.109 V (M2) | 0.068 V (M2C) | 0.031 V (M2C) | 0.085 V (M2C) | 0.099 V (M2C) | 0.109 V (M2) |
| VDD - VB3, ss_hot_rlow | 0.082 V | 0.069 V | 0.061 V | 0.074 V | 0.078 V | 0.084 V |
| NF at 900 MHz, ss_hot_rlow | 3.72 dB | 3.86 dB | 3.96 dB | 3.72 dB | 3.72 dB | 3.73 dB |
| NF at 900 MHz, ss_hot | 4.10 dB | 3.97 dB | 3.95 dB | 4.17 dB | 4.14 dB | 4.17 dB |
| Cancellation residual, ss_hot | 0.374 | 0.320 | 0.289 | 0.398 | 0.387 | 0.418 |
| Band gain and S11, ss_hot | 18.49, -12.10 dB | | | 18.45, -12.06 dB | | 18.98, -12.14 dB |
| RFOUT servo DC loop gain, ss_hot | 8.2 dB | | | 1.6 dB | 4.7 dB | 10.5 dB |

The limits that apply here are 14 dB of gain, -9 dB of S11, 4.5 dB of NF, -10 dBm of intercept and positive saturation margins. Empty cells were not run.

**M3 narrower and M3 longer.** Both raise M3's overdrive at a fixed current, and the intercept at ff_cold_rhigh rises by only 0.7 and 1.6 dB, as the I3/gm2 argument expects. Both cost VGS3 where there is none to spare. At ss_hot_rlow RFOUT falls by 44 and 83 mV, M2C keeps 0.068 and 0.031 V, and the intercept there drops to -11.5 and -11.1 dBm, below the limit. gm2/gm3 moves away from 1 + Rf/Rs at both corners. Neither helps.

**Smaller bleed share.** With 17 units M3 carries 0.28 of I2 instead of 0.19, and the intercept at ff_cold_rhigh rises by 4.9 dB to -9.08 dBm. ss_cold gains 1.2 dB. At ss_hot_rlow the larger M3 current needs 35 mV more overdrive, so RFOUT falls by 25 mV and M2C keeps 0.085 V. The intercept there falls to -9.97 dBm, which leaves nothing against the limit, and the RFOUT servo at ss_hot is left with 1.6 dB of DC loop gain. The extracted core had 4.2 dB there against 8.2 dB on the unchanged schematic (doc/failures/34), so row rfout_servo_pm at ss_hot would lose its crossing. 18 units sits between the two: -11.35 dBm at ff_cold_rhigh, still short. The share cannot fall far enough on its own without taking the headroom at ss_hot_rlow.

**Smaller bleed share with M3's body on RFOUT.** Tying M3's body to its source removes the body effect, which at ss_hot_rlow is worth more than the extra VGS3 that the larger current needs. RFOUT there rises to 0.549 V, M2 keeps 0.109 V as before and M2C 0.115 V, and the intercept at ss_hot_rlow reads -9.45 dBm, 0.14 dB under the unchanged schematic. At ff_cold_rhigh it reads -8.94 dBm, 5.0 dB up and 1.06 dB clear of the limit, and ss_cold gains 0.55 dB. The RFOUT servo at ss_hot gets 2.3 dB more loop gain than today, because VB3 has more room. It takes the schematic change of attempt 1 of doc/failures/37-rfout-servo-range.md.

The cost is in the noise cancellation. gm2/gm3 falls below 1 + Rf/Rs at the cold corners (7.38 against 9.98 at ff_cold_rhigh) and NF there rises from 2.43 to 2.60 dB. At ss_hot NF rises from 4.10 to 4.17 dB and the cancellation residual from 0.374 to 0.418. On the extracted core NF at ss_hot is 4.33 dB and 4.40 dB in the worst of 20 samples today, so a rise of 0.07 dB would leave about 0.03 dB in the samples. The supply current barely moves (15.29 against 15.30 mA at ss_hot_rlow), because I2 is set by M2 and only the split between M3 and the bleed changes.

## Status and what a fix needs

On the schematic, bleed 17 with M3's body on RFOUT clears ff_cold_rhigh with 1.06 dB of margin and keeps every ss_hot_rlow and ss_hot figure inside its limit. The change is MN13 at 17 units a bleed finger in cells/gen_jarnic_bias.py and M3's body label on RFOUT in cells/gen_jarnic_lna.py, and it has not been applied. Before it goes in:

- M3 needs an isolated p-well in deep n-well in the drawn core. The p-well to deep n-well junction then loads RFOUT, and the deep n-well needs its own rules, so the layout must be redrawn and extracted (`make layout`, `make extracted`) before its figures count.
- The extracted run must confirm the intercept at ff_cold_rhigh, ss_cold and ss_hot_rlow, since the schematic-to-extracted gap varies by corner.
- NF at ss_hot in 20 mismatch samples (row nf_mismatch_corners) must be rerun, because the margin left is about 0.03 dB on today's extracted figures.
- The model bench must be refitted, and the RFOUT servo rows, the sparam bench and the remaining crossings must be rerun.

If the noise at ss_hot in mismatch does not hold, the item is out of reach with the present stack. A fix would then need either a lower gm2/gm3 target (a smaller Rf, which moves the match), or a bias for M3 that does not scale as 1/(µCox R) while gm2/gm3 still tracks. The cascode also needs more room at ss_hot_rlow, for instance from an OTA output stage that reaches closer to VDD.

## How the figures were made

Every figure after the first table is from the schematic of a copy of the tree, run with

```
signoff sim crossings/jarnic_crossings.toml BENCH --corner CORNER --schematic --samples 0 --out /tmp/iip3x/runs/NAME
```

with BENCH one of twotone (iip3_dbm), ac (gain_min_db, s11_max_db, rfout_op_v, m2_vds_v, m2c_vds_v), noise (nf_900_db, cancel_residual), diag (vov3_v, ratio_gm2_gm3, ratio_target, the saturation margins, vb3_headroom_v) and servo_rfout (dc_gain_db).

## Outcome in the core revision

The servo redesign first made the cold crossings worse (ff_cold_rhigh -11.11 dBm on the schematic, and ff_cold_rhigh_1v62 and fs_cold under -10 dBm too). Shaping the bleed's share harder with temperature and supply (R15 30 um, MN13 210 units, MP16 W = 6) gives M3 its current back where it is cold, and the table of doc/failures/53-servo-room-in-samples.md records the steps. On the extracted core the model reads -8.05 dBm at ff_cold_rhigh and the transistors -8.07 dBm (`signoff sim crossings/jarnic_crossings.toml model --corner ff_cold_rhigh --samples 0`, commit 7c23545), so crossing_iip3_fast_cold has left signoff/pending. doc/crossings.md has every cold crossing.
