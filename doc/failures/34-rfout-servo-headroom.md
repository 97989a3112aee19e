# RFOUT servo out of range at the hot slow corners

## What failed

The RFOUT servo compares SLQ, a tap on RFOUT, with VREF and drives VB3, which sets M3's gate through R3. Its output devices (XMPO, XMNO) can pull VB3 to about 0.15 V under VDD. At ss_hot VB3 sits 147 mV under VDD and the DC loop gain is down to 4.2 dB. At ss_hot_rlow VB3 sits 73 mV under VDD, which leaves XMPO 73 mV from drain to source, and the loop gain is -12.6 dB at 1 Hz and stays under 0 dB over the whole sweep (1 Hz to 1 GHz). There the servo no longer holds RFOUT, which is 134 mV under its set point.

The servo_rfout bench breaks the loop at VB3 (both output drains moved onto a new node, a series source and a 1 ohm sense resistor back to VB3, a current into the junction) and combines the two .ac injections by Middlebrook's formula. The X servo stays closed.

| Corner | DC loop gain | Phase margin | Crossing | VDD - VB3 | RFOUT against its set point | RFOUT against 4/3 VREF |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 30.9 dB | 88.8 deg | 158 kHz | 0.498 V | -15.1 mV | -11.1 mV |
| ss_cold | 33.1 dB | 88.4 deg | 136 kHz | 0.404 V | -14.6 mV | -11.6 mV |
| ss_hot | 4.2 dB | 126.2 deg | 88 kHz | 0.147 V | -34.8 mV | -30.3 mV |
| ff_cold | 30.9 dB | 89.1 deg | 180 kHz | 0.827 V | -10.4 mV | -6.8 mV |
| ff_hot | 28.1 dB | 89.5 deg | 176 kHz | 0.506 V | -15.2 mV | -10.0 mV |
| ss_hot_rlow | -12.6 dB | none | none | 0.073 V | -133.6 mV | -128.5 mV |
| tt, schematic | 30.8 dB | 89.1 deg | 165 kHz | 0.522 V | -14.8 mV | -7.1 mV |
| ss_hot_rlow, schematic | -11.5 dB | none | none | 0.082 V | -122.6 mV | -112.5 mV |

Every row but the last two is the whole IP on the extracted core, run with `signoff sim signoff/jarnic.toml servo_rfout --corner CORNER --samples 0`. The last two add `--schematic`.

The set point is VREF over the divider's ratio, read as SLQ over RFOUT at the operating point. RLQ and RLQ2 are drawn 10 and 30 um long, but the resistor heads pull the ratio to 0.744 on the extracted core and 0.739 on the schematic, so the set point is 1.344 or 1.354 VREF rather than 4/3.

## Mismatch at ss_hot

With 4.2 dB to spare, mismatch in the OTA is enough to take the loop gain under 0 dB. The bench command was run by itself on the extracted core at ss_hot, with the header of the `signoff sim` run above changed to `MC_MM_SWITCH=1` and `.option seed=N` for N from 1 to 20, which is how signoff's own samples are set up. Four of the 20 (seeds 3, 9, 14 and 17) have a DC loop gain between -0.4 and -2.6 dB and so no crossing. In the other 16 the phase margin lies between 99.9 and 167 deg. The same runs at tt, ss_cold, ff_cold and ff_hot gave a least phase margin of 88.4 deg (ss_cold, seed 6) and a least DC loop gain of 27.1 dB (ff_hot, seed 9).

## What the rows hold

Row rfout_servo_pm holds 45 deg at tt, ss_cold, ss_hot, ff_cold and ff_hot. Row rfout_servo_pm_mismatch holds it in 20 samples at tt, ss_cold, ff_cold and ff_hot. ss_hot_rlow is out of both, and ss_hot out of the samples, because a loop whose gain never reaches 0 dB has no phase margin to judge. The loop is not unstable there, but it does not regulate either, and that is the fault. It is not mended here.

## Ways out

VB3 needs room at the high-current corners. M3 with its body on RFOUT (its own p-well) would lower VGS3 by about 70 mV at ss_hot_rlow. A wider M3 or a larger bleed share cuts VGS3 too, at the cost of gm2/gm3 and current. An OTA output stage that reaches closer to VDD keeps the gain without touching the core. Once one of them is in, ss_hot and ss_hot_rlow go back into both rows.
